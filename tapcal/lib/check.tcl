# Predictions beside simulations: tolerance kinds, rows, the verdict and the table

namespace eval tapcal::check {
    # Tolerance of each kind of figure: relative, absolute, a ratio either way, a band of the
    # ratio of simulation to prediction, a bound that the simulation must stay under where
    # nothing is predicted, or a floor that it must stay above. A block may set a bound from its
    # spec.
    #
    # The band of a sigma from 62 degrees of freedom holds a correct prediction with odds of
    # 0.999, from the chi-square quantiles of 0.0005 and 0.9995 (Wilson and Hilferty). A
    # prediction twice too large or too small passes it with odds under 1 in 10,000. A model
    # error eats into the band, so a prediction 7% off already fails about once in 100 runs.
    variable kinds {
        current    {rel 0.03}
        gm         {rel 0.20}
        gds        {ratio 1.5}
        voltage    {abs 0.04}
        margin     {abs 0.03}
        headroom   {abs 0.08}
        slope      {rel 0.03}
        pedestal   {abs 0.3e-3}
        noise      {rel 0.20}
        psd        {ratio 1.5}
        sigma      {band 0.715 1.304}
        threshold  {ratio 1.5}
        inl        {bound 0.01}
        match      {bound 0.1}
        full_scale {bound 0.25e-3}
        settle     {bound 600e-9}
        saturation {min 0.05}
        gain       {rel 0.2}
        trim       {rel 0.06}
        pole       {ratio 1.5}
        gain_floor {min 0.5}
        gain_ceiling {bound 1.2}
        settled    {bound 0.3e-3}
        droop      {bound 0.1e-3}
        supply     {rel 0.15}
        gain_db    {abs 8}
        gain_db_floor {min 66}
        lag        {rel 0.25}
        lag_limit  {bound 40e-9}
        phase      {abs 15}
        phase_floor {min 45}
        follow     {bound 0.2e-3}
    }
}

# Whether a simulated value lies within a kind's tolerance of its prediction. A relative
# tolerance of a zero prediction and a ratio of values that are not both positive can't
# be judged, so they fail.
proc tapcal::check::within {kind predicted simulated} {
    variable kinds
    if {![dict exists $kinds $kind]} {
        tapcal::fail "no tolerance for figures of kind '$kind'"
    }
    lassign [dict get $kinds $kind] rule limit high
    if {![tapcal::is_number $simulated] || ($rule ni {bound min} && ![tapcal::is_number $predicted])} {
        tapcal::fail "a $kind figure is not a number (predicted '$predicted', simulated '$simulated')"
    }
    switch -- $rule {
        rel {
            if {$predicted == 0} {
                return 0
            }
            return [expr {abs($simulated - $predicted) <= $limit * abs($predicted)}]
        }
        abs {
            return [expr {abs($simulated - $predicted) <= $limit}]
        }
        ratio {
            if {$predicted <= 0 || $simulated <= 0} {
                return 0
            }
            return [expr {$simulated / $predicted <= $limit && $predicted / $simulated <= $limit}]
        }
        band {
            if {$predicted <= 0 || $simulated <= 0} {
                return 0
            }
            return [expr {$simulated / $predicted >= $limit && $simulated / $predicted <= $high}]
        }
        bound {
            return [expr {abs($simulated) <= $limit}]
        }
        min {
            return [expr {$simulated >= $limit}]
        }
    }
}

# How far a figure lies from its prediction, in units of its tolerance
proc tapcal::check::excess {kind predicted simulated} {
    variable kinds
    lassign [dict get $kinds $kind] rule limit high
    switch -- $rule {
        rel {
            if {$predicted == 0} {
                return Inf
            }
            return [expr {abs($simulated - $predicted) / ($limit * abs($predicted))}]
        }
        abs {
            return [expr {abs($simulated - $predicted) / $limit}]
        }
        ratio {
            if {$predicted <= 0 || $simulated <= 0} {
                return Inf
            }
            return [expr {log(max($simulated / $predicted, $predicted / $simulated)) / log($limit)}]
        }
        band {
            if {$predicted <= 0 || $simulated <= 0} {
                return Inf
            }
            set ratio [expr {$simulated / $predicted}]
            return [expr {$ratio >= 1 ? log($ratio) / log($high) : log($ratio) / log($limit)}]
        }
        bound {
            return [expr {abs($simulated) / $limit}]
        }
        min {
            if {$simulated <= 0} {
                return Inf
            }
            return [expr {$limit / $simulated}]
        }
    }
}

# The row that lies furthest outside (or closest to) its tolerance
proc tapcal::check::worst {rows} {
    set found {}
    set largest -1.0
    foreach row $rows {
        set value [dict get $row excess]
        if {$value > $largest} {
            set largest $value
            set found $row
        }
    }
    return $found
}

proc tapcal::check::deviation {values} {
    set count [llength $values]
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [expr {sqrt($sum / ($count - 1))}]
}

# Sample deviation of several groups about their own means
proc tapcal::check::pooled_deviation {groups} {
    set sum 0.0
    set count 0
    foreach values $groups {
        if {[llength $values] < 2} {
            tapcal::fail "a group of [llength $values] samples has no deviation"
        }
        set mean [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
        foreach value $values {
            set sum [expr {$sum + ($value - $mean) ** 2}]
        }
        incr count [expr {[llength $values] - 1}]
    }
    return [expr {sqrt($sum / $count)}]
}

# A copy of a bench in which one device of a cell's netlist has its gate driven through a
# source of the given voltage, which moves its threshold by as much
proc tapcal::check::moved_gate_deck {bench header cell device shift} {
    set file [tapcal::path build netlist $cell.spice]
    set lines {}
    set found 0
    foreach line [split [tapcal::read_file $file] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] ne $device} {
            lappend lines $line
            continue
        }
        if {[llength $words] < 5} {
            tapcal::fail "[tapcal::relative $file]: $device has no gate"
        }
        set gate [lindex $words 2]
        lset words 2 ${gate}_moved
        lappend lines [join $words] "V${device}_moved ${gate}_moved $gate $shift"
        incr found
    }
    if {$found != 1} {
        tapcal::fail "[tapcal::relative $file]: $found devices named $device"
    }
    set deck [tapcal::ngspice::deck $bench $header]
    set include ".include [tapcal::root]/build/netlist/$cell.spice"
    if {[llength [lsearch -all -exact [split $deck \n] $include]] != 1} {
        tapcal::fail "[tapcal::relative $bench]: no single include of $cell.spice"
    }
    return [string map [list $include [join $lines \n]] $deck]
}

# Sets the limit of a bound, which a block may take from its spec
proc tapcal::check::set_bound {kind limit} {
    variable kinds
    if {![dict exists $kinds $kind] || [lindex [dict get $kinds $kind] 0] ne "bound"} {
        tapcal::fail "'$kind' is not a bound"
    }
    if {![tapcal::is_number $limit] || $limit <= 0} {
        tapcal::fail "the bound of $kind, '$limit', is not a positive number"
    }
    dict set kinds $kind [list bound $limit]
}

# Sets the limit of a floor, which a block may take from its spec
proc tapcal::check::set_floor {kind limit} {
    variable kinds
    if {![dict exists $kinds $kind] || [lindex [dict get $kinds $kind] 0] ne "min"} {
        tapcal::fail "'$kind' is not a floor"
    }
    if {![tapcal::is_number $limit]} {
        tapcal::fail "the floor of $kind, '$limit', is not a number"
    }
    dict set kinds $kind [list min $limit]
}

# Every prediction of a block beside its simulation. The block runs its benches and returns
# its rows, the notes printed under the table, and the lines printed after a verdict that passed.
proc tapcal::check::command {arguments} {
    lassign [tapcal::block_spec check $arguments] block namespace spec
    set sizes [tapcal::size::read $block]
    lassign [${namespace}::check $spec $sizes] rows notes after
    verdict $rows $notes
    foreach line $after {
        puts $line
    }
}

# The table, and a failure when any figure lies outside its tolerance
proc tapcal::check::verdict {rows {notes {}}} {
    print $rows $notes
    set misses 0
    foreach row $rows {
        if {![dict get $row pass]} {
            incr misses
        }
    }
    if {$misses} {
        tapcal::fail "$misses of [llength $rows] figures lie outside their tolerance"
    }
}

proc tapcal::check::row {corner figure kind ratio predicted simulated} {
    return [dict create corner $corner figure $figure kind $kind ratio $ratio predicted $predicted \
        simulated $simulated pass [within $kind $predicted $simulated] excess [excess $kind $predicted $simulated]]
}

proc tapcal::check::print {rows {notes {}}} {
    variable kinds
    puts [format "%-8s %-12s %5s %12s %12s %-10s %s" corner figure ratio predicted simulated tolerance result]
    foreach row $rows {
        dict with row {
            lassign [dict get $kinds $kind] rule limit high
            if {$rule eq "band"} {
                set limit $limit-$high
            }
            if {$predicted ne ""} {
                set shown [format %.4g $predicted]
            } elseif {$rule eq "min"} {
                set shown "at least $limit"
            } else {
                set shown "at most $limit"
            }
            puts [format "%-8s %-12s %5s %12s %12.4g %-10s %s" $corner $figure $ratio $shown $simulated \
                "$rule $limit" [expr {$pass ? "ok" : "MISS"}]]
        }
    }
    foreach kind [dict keys $kinds] {
        set same {}
        foreach row $rows {
            if {[dict get $row kind] eq $kind} {
                lappend same $row
            }
        }
        set worst [worst $same]
        if {[llength $worst]} {
            puts [format "worst %-9s %s %s at %s, %.2f of its tolerance" $kind [dict get $worst figure] \
                [dict get $worst ratio] [dict get $worst corner] [dict get $worst excess]]
        }
    }
    foreach line $notes {
        puts $line
    }
}


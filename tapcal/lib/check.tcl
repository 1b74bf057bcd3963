# Predictions beside ngspice at every corner

namespace eval tapcal::check {
    variable ratios {0.72 1.0 1.45}

    # Tolerance of each kind of figure: relative, absolute, a ratio either way, or a bound
    # that the simulation must stay under where nothing is predicted
    variable kinds {
        current    {rel 0.03}
        gm         {rel 0.20}
        gds        {ratio 1.5}
        voltage    {abs 0.04}
        margin     {abs 0.03}
        headroom   {abs 0.08}
        slope      {rel 0.03}
        pedestal   {abs 0.5e-3}
        inl        {bound 0.01}
    }
    variable figures {
        current     current
        vsg_src     voltage
        vbc         voltage
        vds_src     voltage
        gm_casc     gm
        margin_casc margin
        gds_casc    gds
        vout_max    headroom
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
    if {![tapcal::is_number $predicted] || ![tapcal::is_number $simulated]} {
        tapcal::fail "a $kind figure is not a number (predicted '$predicted', simulated '$simulated')"
    }
    lassign [dict get $kinds $kind] rule limit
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
        bound {
            return [expr {abs($simulated) <= $limit}]
        }
    }
}

# How far a figure lies from its prediction, in units of its tolerance
proc tapcal::check::excess {kind predicted simulated} {
    variable kinds
    lassign [dict get $kinds $kind] rule limit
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
        bound {
            return [expr {abs($simulated) / $limit}]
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

# Pedestal from the charge that the reset switch and the ramp switch inject as their gates
# swing, plus the lead of the steering edge. The reset switch gives half its channel charge
# and its overlap, the ramp switch its overlap.
proc tapcal::check::pedestal {spec sizes corner slope point} {
    set vdd [dict get $corner vdd]
    set on [tapcal::devices::at_vgs $corner nfet [dict get $sizes dis_l] $vdd {} {} [dict get $sizes dis_w]]
    set overlap [tapcal::devices::overlap $corner nfet [dict get $sizes dis_l] [dict get $sizes dis_w]]
    set reset [expr {[dict get $sizes dis_w] * ($overlap * $vdd
        + 0.5 * ([dict get $on cgg] - 2.0 * $overlap) * ($vdd - [dict get $on vth]))}]
    set steer [expr {[dict get $sizes steer_w] * [tapcal::devices::overlap $corner pfet [dict get $sizes steer_l] [dict get $sizes steer_w]] * $vdd}]
    set capacitance [tapcal::kit::mim_capacitance [tapcal::kit::mim_side [dict get $sizes c_slave]] [dict get $corner cap]]
    return [expr {-($reset + $steer) / $capacitance + $slope * [lead $spec $corner $point]}]
}

# The dump switch opens once run rises past its overdrive, well ahead of the 50% point,
# and the current it stops then collects on the cascode drain until the ramp switch closes.
proc tapcal::check::lead {spec corner point} {
    set vdd [dict get $corner vdd]
    set overdrive [expr {max(0.0, [dict get $point steer_node] - [dict get $point steer_vth])}]
    return [expr {(0.5 - $overdrive / $vdd) * [dict get $spec edge_time]}]
}

proc tapcal::check::predictions {spec sizes corner} {
    variable ratios
    set rows {}
    set capacitance [tapcal::kit::mim_capacitance [tapcal::kit::mim_side [dict get $sizes c_slave]] [dict get $corner cap]]
    foreach ratio $ratios {
        set point [tapcal::size::predict $spec $sizes $corner $ratio]
        set vdd [dict get $corner vdd]
        set slope [expr {[dict get $point current] / $capacitance}]
        dict set point slope $slope
        dict set point pedestal [pedestal $spec $sizes $corner $slope $point]
        dict set point inl [lindex [dict get $tapcal::check::kinds inl] 1]
        lappend rows $ratio $point
    }
    return $rows
}

proc tapcal::check::command {arguments} {
    variable ratios
    variable figures
    set spec [tapcal::block_spec check $arguments]
    set sizes [tapcal::size::read]
    foreach cell {channel_s} {
        if {![file isfile [tapcal::path build netlist $cell.spice]]} {
            tapcal::fail "build/netlist/$cell.spice: no netlist; run tapcal netlist first"
        }
    }

    # one operating-point run and one ramp run at each corner
    set jobs {}
    foreach corner [tapcal::kit::ci_corners] {
        set name [dict get $corner name]
        set header [tapcal::kit::header $corner]
        lappend jobs check_op_$name [tapcal::ngspice::deck [tapcal::path benches channel_op.sp] $header]
        lappend jobs check_ramp_$name [tapcal::ngspice::deck [tapcal::path benches ramp.sp] $header]
    }
    set logs [tapcal::ngspice::batch $jobs]

    set rows {}
    foreach corner [tapcal::kit::ci_corners] {
        set name [dict get $corner name]
        set predicted [predictions $spec $sizes $corner]
        set wanted {}
        foreach index {0 1 2} {
            foreach figure [dict keys $figures] {
                lappend wanted ${figure}_$index
            }
        }
        set simulated [tapcal::ngspice::values [dict get $logs check_op_$name] build/runs/check_op_$name/run.log $wanted]
        foreach ratio $ratios index {0 1 2} tag {0p72 1p00 1p45} {
            foreach {figure kind} $figures {
                lappend rows [row $name $figure $kind $ratio [dict get $predicted $ratio $figure] \
                    [lindex [dict get $simulated ${figure}_$index] 0]]
            }
            set file [tapcal::path build runs check_ramp_$name ramp_$tag.dat]
            lassign [tapcal::measure::read_waves $file] time run ramp
            set ramp [tapcal::measure::ramp $time $run $ramp [dict get $spec vref] [tapcal::relative $file]]
            lappend rows [row $name slope slope $ratio [expr {[dict get $predicted $ratio slope] * 1e-6}] [dict get $ramp slope_v_per_us]]
            lappend rows [row $name pedestal pedestal $ratio [dict get $predicted $ratio pedestal] [expr {[dict get $ramp pedestal_mv] * 1e-3}]]
            lappend rows [row $name inl inl $ratio [dict get $predicted $ratio inl] [dict get $ramp inl_pct]]
        }
    }
    verdict $rows
}

# The table, and a failure when any figure lies outside its tolerance
proc tapcal::check::verdict {rows} {
    print $rows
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

proc tapcal::check::print {rows} {
    variable kinds
    puts [format "%-8s %-12s %5s %12s %12s %-10s %s" corner figure ratio predicted simulated tolerance result]
    foreach row $rows {
        dict with row {
            lassign [dict get $kinds $kind] rule limit
            if {$rule eq "bound"} {
                set shown "at most $limit"
            } else {
                set shown [format %.4g $predicted]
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
    puts "The INL of a ramp is not predicted. It is held under a bound, a tenth of the design goal of 0.1% FS."
}

# Transient benches at their own step and tolerances against a quarter of the step and a tenth of reltol

# The deck of a bench at tt, with the given seed of the kit's mismatch, and its finer copy
proc converged_decks {file seed step} {
    set header [tapcal::kit::header [tapcal::kit::corner tt] $seed]
    set deck [tapcal::ngspice::deck $file $header]
    set lines [split $deck \n]
    set tran [lsearch -all -regexp $lines "^tran $step \\S+ 0 $step\$"]
    set options [lsearch -all -exact $lines ".options reltol=1e-5"]
    if {[llength $tran] != 1 || [llength $options] != 1} {
        error "[tapcal::relative $file]: expected one tran line at $step and one reltol of 1e-5"
    }
    set quarter [expr {[tapcal::number $step] / 4}]
    set line [lindex $lines [lindex $tran 0]]
    lset lines [lindex $tran 0] [string map [list " $step" " $quarter"] $line]
    lset lines [lindex $options 0] ".options reltol=1e-6"
    return [list $deck [join $lines \n]]
}

# Runs both decks of each bench and returns {name {bench fine}} of their logs
proc converged_runs {benches} {
    set jobs {}
    foreach {name file seed step} $benches {
        lassign [converged_decks $file $seed $step] bench fine
        lappend jobs case_converged_${name}_bench $bench case_converged_${name}_fine $fine
    }
    set logs [tapcal::ngspice::batch $jobs]
    set result {}
    foreach {name file seed step} $benches {
        dict set result $name [list [dict get $logs case_converged_${name}_bench] [dict get $logs case_converged_${name}_fine]]
    }
    return $result
}

# The seed that read 0.06% off at 2 ns on the extracted core (design review, DR27)
test converged-core-1 {master against slave on the schematic moves by at most 0.002% at the finer settings} {
    set logs [converged_runs [list core [tapcal::path benches core_ramp.sp] 20261223 2n]]
    lassign [dict get $logs core] bench fine
    set names {match_pct reverse_pct asymmetry_pct}
    set one [tapcal::ngspice::values $bench core $names]
    set other [tapcal::ngspice::values $fine core $names]
    set moved {}
    foreach name $names {
        set change [expr {abs([lindex [dict get $one $name] 0] - [lindex [dict get $other $name] 0])}]
        if {$change > 0.002} {
            lappend moved "$name by [format %.5f $change]%"
        }
    }
    set moved
} {}

# Slope, pedestal and INL of each ramp within a tenth of their tolerances in tapcal check
test converged-ramp-1 {the ramp bench's figures move by less than a tenth of their tolerances} {
    converged_runs [list ramp [tapcal::path benches ramp.sp] {} 2n]
    set moved {}
    foreach tag {0p72 1p00 1p45} {
        set figures {}
        foreach run {bench fine} {
            set file [tapcal::path build runs case_converged_ramp_$run ramp_$tag.dat]
            lassign [tapcal::measure::read_waves $file] time run_wave ramp
            lappend figures [tapcal::measure::ramp $time $run_wave $ramp 0.9 $file]
        }
        lassign $figures one other
        foreach {name limit relative} {slope_v_per_us 0.003 1 pedestal_mv 0.03 0 inl_pct 0.001 0} {
            set change [expr {abs([dict get $one $name] - [dict get $other $name])}]
            if {$relative} {
                set change [expr {$change / abs([dict get $one $name])}]
            }
            if {$change > $limit} {
                lappend moved "$tag $name by [format %.5g $change]"
            }
        }
    }
    set moved
} {}

# The review case's figure is held against 0.1%, so it may move by 0.01%
test converged-load-1 {the load case of the review moves by at most 0.01% at the finer settings} {
    set logs [converged_runs [list load [file join $cases vout_load.sp] {} 2n]]
    lassign [dict get $logs load] bench fine
    set one [lindex [dict get [tapcal::ngspice::values $bench load slope_change_pct] slope_change_pct] 0]
    set other [lindex [dict get [tapcal::ngspice::values $fine load slope_change_pct] slope_change_pct] 0]
    expr {abs($one - $other) <= 0.01 ? "within" : "moved from $one to $other"}
} within

# Calibration loop of a master ramp and the measure cycles of its slave, cycle by cycle

namespace eval tapcal::loop {
    # The controller's fixed cycle, in clocks
    variable clocks 24
    variable ramp_first 2
    variable ramp_last 17
    variable integrate 19

    # Steps of a clock. The trim path is solved exactly over each step, and the update of
    # clock 19 is taken at the middle of each step.
    variable steps 20

    # Default and range of every option. The ratios are of the nominal current. start is what
    # the preset commands, and need is what calibrates the ramp capacitor.
    variable settings {
        g        {0.75    {-4 4}}
        slew     {0.1     {1e-4 2}}
        tau      {50e-9   {0 2e-6}}
        delta    {3.6e-3  {1e-5 0.1}}
        need     {1.0     {0.25 4}}
        start    {0.72    {0.05 5}}
        low      {0.72    {0.05 5}}
        high     {1.45    {0.05 5}}
        pedestal {0       {-0.1 0.1}}
        vref     {0.9     {0.1 1.8}}
        tclk     {100e-9  {1e-9 1e-5}}
        cycles   {22      {4 1000}}
        settle   {1e-3    {1e-5 0.1}}
    }
}

# Settings from options, each a finite number inside its range
proc tapcal::loop::parameters {arguments} {
    variable settings
    set result {}
    dict for {name entry} $settings {
        dict set result $name [lindex $entry 0]
    }
    while {[llength $arguments]} {
        set arguments [lassign $arguments option]
        set name [string range $option 1 end]
        if {[string index $option 0] ne "-" || ![dict exists $settings $name]} {
            tapcal::fail "unknown option '$option' (known: -[join [dict keys $settings] {, -}])"
        }
        if {![llength $arguments]} {
            tapcal::fail "option '$option' needs a value"
        }
        set arguments [lassign $arguments value]
        dict set result $name $value
    }
    dict for {name value} $result {
        lassign [lindex [dict get $settings $name] 1] least most
        if {![tapcal::is_number $value]} {
            tapcal::fail "-$name '$value' is not a number"
        }
        if {$name eq "cycles" && ![string is integer -strict $value]} {
            tapcal::fail "-cycles '$value' is not a whole number"
        }
        if {$value < $least || $value > $most} {
            tapcal::fail "-$name $value is out of its range, $least to $most"
        }
    }
    dict with result {
        if {$low >= $high} {
            tapcal::fail "-low $low is not below -high $high"
        }
        if {$start < $low || $start > $high} {
            tapcal::fail "-start $start lies outside -low $low to -high $high"
        }
    }
    return $result
}

# Trim current that the loop commands, bounded by the trim cell's construction
proc tapcal::loop::bounded {p ratio linear} {
    if {$linear} {
        return $ratio
    }
    return [expr {min(max($ratio, [dict get $p low]), [dict get $p high])}]
}

# Step of the master end voltage for an error, limited by the gm stage's largest current
proc tapcal::loop::step {p error linear} {
    dict with p {
        if {$linear} {
            return [expr {$g * $error}]
        }
        return [expr {$slew * tanh($g * $error / $slew)}]
    }
}

# One cycle from the state {command trim}: the current ratio that vctrl commands and the one
# that the trim path delivers. A calibration cycle ramps the master and updates the command in
# clock 19. A measure cycle holds the command and ramps the slave, whose slope is the
# least-squares fit over 10 to 90% of the ramp time, a parabolic weighting of the current.
# The weights are summed as they are used, so a constant current gives its slope exactly.
proc tapcal::loop::cycle {p state kind {linear 0}} {
    variable clocks
    variable ramp_first
    variable ramp_last
    variable integrate
    variable steps
    lassign $state command trim
    set tclk [dict get $p tclk]
    set tau [dict get $p tau]
    set h [expr {$tclk / $steps}]
    set decay [expr {$tau > 0 ? exp(-$h / $tau) : 0.0}]
    set ramp_time [expr {($ramp_last - $ramp_first + 1) * $tclk}]
    set fit_start [expr {0.1 * $ramp_time}]
    set fit_end [expr {0.9 * $ramp_time}]
    set fit_length [expr {$fit_end - $fit_start}]

    set charge 0.0
    set fit 0.0
    set weights 0.0
    set change 0.0
    set result [dict create kind $kind]
    for {set clock 0} {$clock < $clocks} {incr clock} {
        for {set index 0} {$index < $steps} {incr index} {
            set target [bounded $p $command $linear]
            if {$kind eq "calibration" && $clock == $integrate} {
                set target [bounded $p [expr {$command + $change * ($index + 0.5) / $steps}] $linear]
            }
            set area [expr {$target * $h + ($tau > 0 ? ($trim - $target) * $tau * (1 - $decay) : 0.0)}]
            set trim [expr {$target + ($trim - $target) * $decay}]
            if {$clock >= $ramp_first && $clock <= $ramp_last} {
                set charge [expr {$charge + $area}]
                set middle [expr {(($clock - $ramp_first) * $steps + $index + 0.5) * $h}]
                if {$middle > $fit_start && $middle < $fit_end} {
                    set weight [expr {6 * ($middle - $fit_start) * ($fit_end - $middle) / $fit_length ** 3}]
                    set fit [expr {$fit + $weight * $area}]
                    set weights [expr {$weights + $weight * $h}]
                }
            }
        }
        if {$clock == $ramp_last && $kind eq "calibration"} {
            dict with p {
                set end [expr {$pedestal + $vref / $need * $charge / $ramp_time}]
                set error [expr {$vref - $end}]
                set change [expr {[step $p $error $linear] * $need / $vref}]
            }
            dict set result error $error
            dict set result above [expr {$error < -[dict get $p delta]}]
            dict set result below [expr {$error > [dict get $p delta]}]
        }
        if {$clock == $integrate && $kind eq "calibration"} {
            set command [expr {$command + $change}]
        }
    }
    if {$kind eq "measure"} {
        dict set result slope_error [expr {100 * ($fit / $weights / [dict get $p need] - 1)}]
    }
    dict set result state [list $command $trim]
    return $result
}

# Window counts of the controller after one calibration cycle: three flag-free cycles in a
# row raise ready and two outside cycles in a row drop it
proc tapcal::loop::window {counts outside} {
    lassign $counts clean outer ready
    if {$outside} {
        set clean 0
        incr outer
        if {$outer >= 2} {
            set ready 0
        }
    } else {
        set outer 0
        incr clean
        if {$clean >= 3} {
            set ready 1
        }
    }
    return [list $clean $outer $ready]
}

# First calibration cycle from which every error stays within the tolerance, or the run's
# length when the last one is still outside
proc tapcal::loop::settled {errors tolerance total} {
    set result 1
    set index 0
    foreach error $errors {
        incr index
        if {abs($error) > $tolerance} {
            set result [expr {$index + 1}]
        }
    }
    if {$result > [llength $errors]} {
        return $total
    }
    return $result
}

# The value of largest magnitude, the first of equal ones
proc tapcal::loop::largest {values} {
    if {![llength $values]} {
        tapcal::fail "no value to pick the largest from"
    }
    set result [lindex $values 0]
    foreach value $values {
        if {abs($value) > abs($result)} {
            set result $value
        }
    }
    return $result
}

# The cal bench's sequence: calibration cycles, a measure cycle right after ready first rises and
# another as the last cycle. With early set, ready is forced at the end of the first cycle.
proc tapcal::loop::run {p {early 0}} {
    set total [dict get $p cycles]
    set start [dict get $p start]
    set state [list $start [bounded $p $start 0]]
    set counts {0 0 0}
    set rose 0
    set calibrations 0
    set next calibration
    set history {}
    set errors {}
    set ready_cycles $total
    set measured {}
    for {set number 1} {$number <= $total} {incr number} {
        set kind $next
        if {$number == $total} {
            set kind measure
        }
        set next calibration
        set result [cycle $p $state $kind]
        set state [dict get $result state]
        dict set result number $number
        if {$kind eq "calibration"} {
            incr calibrations
            lappend errors [dict get $result error]
            set counts [window $counts [expr {[dict get $result above] || [dict get $result below]}]]
            if {$early && $number == 1} {
                lset counts 2 1
            }
            if {[lindex $counts 2] && !$rose} {
                set rose 1
                set ready_cycles $calibrations
                set next measure
            }
        } else {
            lappend measured $number [dict get $result slope_error]
        }
        dict set result ready [lindex $counts 2]
        lappend history $result
    }
    set tolerance [expr {[dict get $p settle] * [dict get $p vref]}]
    set worst [largest [dict values $measured]]
    return [dict create history $history ready_cycles $ready_cycles \
        settle_cycles [settled $errors $tolerance $total] measured $measured slope_error $worst]
}

# Largest factor by which a small error shrinks per calibration cycle, from the eigenvalues of
# the linear map of {command trim} over one cycle around the calibrated point
proc tapcal::loop::contraction {p} {
    set need [dict get $p need]
    set base [dict get [cycle $p [list $need $need] calibration 1] state]
    set columns {}
    foreach state [list [list [expr {$need + 1e-3}] $need] [list $need [expr {$need + 1e-3}]]] {
        set moved [dict get [cycle $p $state calibration 1] state]
        lappend columns [lmap after $moved before $base {expr {($after - $before) / 1e-3}}]
    }
    lassign $columns first second
    lassign $first a11 a21
    lassign $second a12 a22
    set trace [expr {$a11 + $a22}]
    set determinant [expr {$a11 * $a22 - $a12 * $a21}]
    set discriminant [expr {$trace ** 2 - 4 * $determinant}]
    if {$discriminant < 0} {
        return [expr {sqrt($determinant)}]
    }
    set root [expr {sqrt($discriminant)}]
    return [expr {max(abs($trace + $root), abs($trace - $root)) / 2}]
}

proc tapcal::loop::command {arguments} {
    set p [parameters $arguments]
    # The factor comes from finite differences, so a loop that does not contract reads a hair under 1
    set factor [contraction $p]
    if {$factor > 1 - 1e-6} {
        tapcal::fail [format "the loop does not converge at g = %s, because a small error is multiplied by %.4f in every cycle" \
            [dict get $p g] $factor]
    }
    set normal [run $p]
    set early [run $p 1]

    dict with p {
        puts [format "* loop at g = %s, slew %s V, trim pole %s s, window %s V, calibrating ratio %s" \
            $g $slew $tau $delta $need]
    }
    puts [format "* %-6s %-12s %10s  %-6s %s" cycle kind error_mv flags ready]
    foreach result [dict get $normal history] {
        set flags -
        set error ""
        if {[dict get $result kind] eq "calibration"} {
            set error [format %.4f [expr {[dict get $result error] * 1e3}]]
            foreach flag {above below} {
                if {[dict get $result $flag]} {
                    set flags $flag
                }
            }
            if {[dict get $result above] && [dict get $result below]} {
                set flags both
            }
        } else {
            set error [format "%.4f%%" [dict get $result slope_error]]
        }
        puts [format "* %-6d %-12s %10s  %-6s %d" [dict get $result number] [dict get $result kind] \
            $error $flags [dict get $result ready]]
    }

    set bound [expr {100 * abs(1 - [dict get $p g]) ** 3 * [dict get $p delta] / [dict get $p vref]}]
    puts [format "contraction = %.6g" $factor]
    puts "ready_cycles = [dict get $normal ready_cycles]"
    puts "settle_cycles = [dict get $normal settle_cycles]"
    set measured [dict get $normal measured]
    if {[llength $measured] == 4} {
        puts [format "after_ready_error_pct = %.6g" [lindex $measured 1]]
    } elseif {[dict get $normal ready_cycles] == [dict get $p cycles]} {
        puts "* ready never rises, so only the last measure cycle counts"
    } else {
        puts "* ready rises too late for a measure cycle before the last, so only the last counts"
    }
    puts [format "last_error_pct = %.6g" [lindex $measured end]]
    puts [format "slope_error_pct = %.6g" [dict get $normal slope_error]]
    puts [format "residual_bound_pct = %.6g" $bound]
    puts [format "early_slope_error_pct = %.6g" [dict get $early slope_error]]
}

# Slope, pedestal and INL of a ramp, from a wrdata file of v(run) and the ramp node

package require cmdline

namespace eval tapcal::measure {
    # Physical ranges of a wrdata file: times in s, with at least a femtosecond between two
    # points, and voltages in V
    variable time_range {0 1}
    variable least_step 1e-15
    variable voltage_range {-100 100}

    # full-scale time of the noise bench, s
    variable ramp_time_range {1e-12 1}
}

# wrdata writes a time column before every vector
proc tapcal::measure::read_waves {file} {
    variable time_range
    variable least_step
    variable voltage_range
    set where [tapcal::relative $file]
    set text [tapcal::read_file $file]
    set time {}
    set run {}
    set ramp {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 4} {
            tapcal::fail "$where:$number: expected 4 columns (time, run, time, ramp), found [llength $words]"
        }
        foreach word $words {
            if {![tapcal::is_number $word]} {
                tapcal::fail "$where:$number: '$word' is not a number"
            }
        }
        foreach index {0 2} {
            set value [lindex $words $index]
            if {$value < [lindex $time_range 0] || $value > [lindex $time_range 1]} {
                tapcal::fail "$where:$number: time $value s lies outside [join $time_range { to }] s"
            }
        }
        foreach index {1 3} {
            set value [lindex $words $index]
            if {$value < [lindex $voltage_range 0] || $value > [lindex $voltage_range 1]} {
                tapcal::fail "$where:$number: $value V lies outside [join $voltage_range { to }] V"
            }
        }
        if {[lindex $words 0] != [lindex $words 2]} {
            tapcal::fail "$where:$number: the two time columns differ"
        }
        if {[llength $time] && [lindex $words 0] - [lindex $time end] < $least_step} {
            tapcal::fail "$where:$number: time does not increase by at least $least_step s"
        }
        lappend time [lindex $words 0]
        lappend run [lindex $words 1]
        lappend ramp [lindex $words 3]
    }
    if {[llength $time] < 10} {
        tapcal::fail "$where: only [llength $time] samples"
    }

    # A line cut inside a number can still read as a good value
    if {[string index $text end] ne "\n"} {
        tapcal::fail "$where:$number: the last line has no end, so the file is truncated"
    }
    return [list $time $run $ramp]
}

# Time at which a wave first rises through a level, linearly interpolated
proc tapcal::measure::rising {time wave level {from 0}} {
    for {set i [expr {max($from, 1)}]} {$i < [llength $wave]} {incr i} {
        set before [lindex $wave $i-1]
        set after [lindex $wave $i]
        if {$before < $level && $after >= $level} {
            set fraction [expr {($level - $before) / ($after - $before)}]
            set previous [lindex $time $i-1]
            return [list [expr {$previous + $fraction * ([lindex $time $i] - $previous)}] $i]
        }
    }
    return {}
}

# Least-squares line through the ramp between 10 and 90% of full scale, from the start edge on
proc tapcal::measure::ramp {time run ramp fullscale {where ramp}} {
    set high [tcl::mathfunc::max {*}$run]
    set low [tcl::mathfunc::min {*}$run]
    if {$high - $low < 0.5} {
        tapcal::fail "$where: run never switches"
    }
    set edge [rising $time $run [expr {($high + $low) / 2.0}]]
    if {$edge eq ""} {
        tapcal::fail "$where: run never rises"
    }
    lassign $edge start index
    set bottom [expr {0.1 * $fullscale}]
    set top [expr {0.9 * $fullscale}]
    set enter [rising $time $ramp $bottom $index]
    if {$enter eq ""} {
        tapcal::fail "$where: the ramp never passes 10% of full scale after the start edge"
    }
    set leave [rising $time $ramp $top [lindex $enter 1]]
    if {$leave eq ""} {
        tapcal::fail "$where: the ramp never passes 90% of full scale"
    }
    set points {}
    for {set i [lindex $enter 1]} {$i < [lindex $leave 1]} {incr i} {
        lappend points [lindex $time $i] [lindex $ramp $i]
    }
    if {[llength $points] < 20} {
        tapcal::fail "$where: only [expr {[llength $points] / 2}] samples between 10 and 90% of full scale"
    }
    lassign [fit $points] slope intercept
    set worst 0.0
    foreach {t v} $points {
        set worst [expr {max($worst, abs($v - $intercept - $slope * $t))}]
    }
    return [dict create slope_v_per_us [expr {$slope * 1e-6}] \
        pedestal_mv [expr {($intercept + $slope * $start) * 1e3}] \
        inl_pct [expr {100.0 * $worst / $fullscale}] start_s $start]
}

# Samples are not evenly spaced, so each is weighted by its share of the window
proc tapcal::measure::fit {points} {
    set count [expr {[llength $points] / 2}]
    set weights {}
    for {set i 0} {$i < $count} {incr i} {
        set before [lindex $points [expr {2 * max($i - 1, 0)}]]
        set after [lindex $points [expr {2 * min($i + 1, $count - 1)}]]
        lappend weights [expr {($after - $before) / 2.0}]
    }

    set weight_sum 0.0
    set time_sum 0.0
    set value_sum 0.0
    foreach {t v} $points weight $weights {
        set weight_sum [expr {$weight_sum + $weight}]
        set time_sum [expr {$time_sum + $weight * $t}]
        set value_sum [expr {$value_sum + $weight * $v}]
    }
    set time_mean [expr {$time_sum / $weight_sum}]
    set value_mean [expr {$value_sum / $weight_sum}]

    set spread 0.0
    set covariance 0.0
    foreach {t v} $points weight $weights {
        set spread [expr {$spread + $weight * ($t - $time_mean) ** 2}]
        set covariance [expr {$covariance + $weight * ($t - $time_mean) * ($v - $value_mean)}]
    }
    set slope [expr {$covariance / $spread}]
    return [list $slope [expr {$value_mean - $slope * $time_mean}]]
}

proc tapcal::measure::command {arguments} {
    switch -- [lindex $arguments 0] {
        ramp {
            ramp_command [lrange $arguments 1 end]
        }
        noise {
            noise_command [lrange $arguments 1 end]
        }
        default {
            tapcal::fail "usage: tapcal measure ramp ?-fullscale V? FILE ... | noise ?-time S? LOG RAW"
        }
    }
}

# A positive number given to an option, which must not be missing
proc tapcal::measure::option {arguments name default} {
    upvar 1 $arguments list
    set result $default
    while {[set status [cmdline::getopt list [list $name.arg] option value]] != 0} {
        if {$status > 0} {
            set result $value
        } elseif {$option eq $name} {
            tapcal::fail "option '-$name' needs a value"
        } else {
            tapcal::fail "unknown option '-$option'"
        }
    }
    if {![tapcal::is_number $result] || $result <= 0} {
        tapcal::fail "-$name '$result' is not a positive number"
    }
    return $result
}

proc tapcal::measure::ramp_command {arguments} {
    set fullscale [option arguments fullscale 0.9]
    if {![llength $arguments]} {
        tapcal::fail "no ramp file given"
    }
    foreach file $arguments {
        lassign [read_waves $file] time run ramp
        set result [ramp $time $run $ramp $fullscale [tapcal::relative [file normalize $file]]]
        puts "* [file tail $file]"
        foreach name {slope_v_per_us pedestal_mv inl_pct} {
            puts [format "%s = %.6g" $name [dict get $result $name]]
        }
    }
}

# The noise bench's figures, in mV. T is the full-scale time that the bench prints unless given.
proc tapcal::measure::noise_command {arguments} {
    variable ramp_time_range
    lassign $ramp_time_range least most
    set given [expr {[lsearch -exact $arguments -time] >= 0}]
    set time [option arguments time 1.0]
    if {[llength $arguments] != 2} {
        tapcal::fail "usage: tapcal measure noise ?-time S? LOG RAW"
    }
    lassign $arguments log raw
    if {$given && ($time < $least || $time > $most)} {
        tapcal::fail "-time $time lies outside $least to $most s"
    }
    if {!$given} {
        set where [tapcal::relative [file normalize $log]]
        set time [lindex [dict get [tapcal::ngspice::values [tapcal::read_file $log] $where ramp_time_s] ramp_time_s] 0]
        if {$time < $least || $time > $most} {
            tapcal::fail "$where:[tapcal::ngspice::value_line [tapcal::read_file $log] ramp_time_s]: ramp_time_s = $time lies outside $least to $most s"
        }
    }
    set plot 0
    foreach result [tapcal::noise::bench [file normalize $log] [file normalize $raw] $time] {
        puts "* noise plot [incr plot]"
        foreach {name key} {current_mv current reset_mv reset vout_rms_mv total} {
            puts [format "%s = %.6g" $name [expr {[dict get $result $key] * 1e3}]]
        }
    }
}

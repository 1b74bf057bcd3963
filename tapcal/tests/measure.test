# Ramp measurement against hand calculations on synthetic ramps

# v = pedestal + s (t - t0) + b (t - t0)^2 after a run edge at t0, written as wrdata does
proc sample {t slope bow pedestal} {
    set start 300e-9
    set run [expr {$t < $start - 2.5e-9 ? 0.0 : ($t > $start + 2.5e-9 ? 1.8 : 1.8 * ($t - $start + 2.5e-9) / 5e-9)}]
    set v [expr {$t < $start ? 0.0 : $pedestal + $slope * ($t - $start) + $bow * ($t - $start) ** 2}]
    return [format "%.10e %.10e %.10e %.10e" $t $run $t $v]
}

proc synthetic {name slope bow pedestal {stop 3.2e-6}} {
    set lines {}
    for {set i 0} {$i <= 3200} {incr i} {
        lappend lines [sample [expr {$i * $stop / 3200.0}] $slope $bow $pedestal]
    }
    set file [tapcal::path build tests $name.dat]
    tapcal::write_file $file [join $lines \n]\n
    return $file
}

proc measured {file} {
    lassign [tapcal::measure::read_waves $file] time run ramp
    return [tapcal::measure::ramp $time $run $ramp 0.9 $file]
}

# Window times of the 10 and 90% crossings of s t + b t^2
proc crossing {slope bow level} {
    expr {(-$slope + sqrt($slope ** 2 + 4.0 * $bow * $level)) / (2.0 * $bow)}
}

test measure-ramp-1 {a straight ramp: slope, pedestal and no INL} {
    set result [measured [synthetic straight 0.5625e6 0 1.2e-3]]
    list [format %.5f [dict get $result slope_v_per_us]] [format %.4f [dict get $result pedestal_mv]] \
        [expr {[dict get $result inl_pct] < 1e-6}]
} {0.56250 1.2000 1}

# The best line through a parabola over a window of length T misses it by b T^2 / 6 at the ends,
# and its slope is the parabola's slope at the window centre.
test measure-ramp-2 {INL of a known bow against the hand value, within 2%} {
    set slope 0.5625e6
    set bow -4.0e9
    set t10 [crossing $slope $bow 0.09]
    set t90 [crossing $slope $bow 0.81]
    set hand [expr {100.0 * abs($bow) * ($t90 - $t10) ** 2 / 6.0 / 0.9}]
    set result [measured [synthetic bowed $slope $bow 0]]
    set ratio [expr {[dict get $result inl_pct] / $hand}]
    list [expr {$hand > 0.1}] [expr {abs($ratio - 1.0) < 0.02}]
} {1 1}

test measure-ramp-3 {slope of a bowed ramp is the slope at the window centre} {
    set slope 0.5625e6
    set bow -4.0e9
    set centre [expr {([crossing $slope $bow 0.09] + [crossing $slope $bow 0.81]) / 2.0}]
    set hand [expr {($slope + 2.0 * $bow * $centre) * 1e-6}]
    set result [measured [synthetic bowed $slope $bow 0]]
    expr {abs([dict get $result slope_v_per_us] / $hand - 1.0) < 0.002}
} 1

test measure-ramp-4 {a ramp that never reaches 90% of full scale fails} -body {
    measured [synthetic short 0.2e6 0 0]
} -returnCodes error -match glob -result {*never passes 90% of full scale}

test measure-ramp-5 {a run that never rises fails} -body {
    set file [synthetic flat 0.5e6 0 0]
    lassign [tapcal::measure::read_waves $file] time run ramp
    tapcal::measure::ramp $time [lmap value $run {expr {0.0}}] $ramp 0.9 flat
} -returnCodes error -result {flat: run never switches}

test measure-read-1 {a garbled number fails with its line} -body {
    tapcal::measure::read_waves [file join $cases ramp_garbled.dat]
} -returnCodes error -match glob -result {*ramp_garbled.dat:3: 'abc' is not a number}

test measure-read-2 {a line with too few columns fails} -body {
    tapcal::measure::read_waves [file join $cases ramp_columns.dat]
} -returnCodes error -match glob -result {*expected 4 columns*}

test measure-read-3 {a missing file fails} -body {
    tapcal::measure::read_waves [file join $cases no_such.dat]
} -returnCodes error -match glob -result {*no such file}

test measure-command-1 {the command prints the three figures} -body {
    set file [synthetic straight_command 0.5625e6 0 0]
    exec tclsh [tapcal::path tapcal tapcal] measure ramp $file
} -match glob -result {*slope_v_per_us = 0.5625*pedestal_mv = *inl_pct = *}

# Two bumps of unequal size on a straight ramp, the larger one first and then last
proc bumped {name first second} {
    set file [synthetic $name 0.5625e6 0 0]
    set lines {}
    foreach line [split [string trim [tapcal::read_file $file]] \n] {
        lassign $line t run t2 v
        if {abs($t - 0.7e-6) < 5e-9} {
            set v [expr {$v + $first}]
        }
        if {abs($t - 1.5e-6) < 5e-9} {
            set v [expr {$v + $second}]
        }
        lappend lines "$t $run $t2 $v"
    }
    tapcal::write_file $file [join $lines \n]\n
    return $file
}

test measure-ramp-6 {the INL is the larger bump, in either order} {
    set early [dict get [measured [bumped bump_early -2.7e-3 0.9e-3]] inl_pct]
    set late [dict get [measured [bumped bump_late 0.9e-3 -2.7e-3]] inl_pct]
    list [expr {abs($early - 0.3) < 0.01}] [expr {abs($late - 0.3) < 0.01}]
} {1 1}

# The synthetic ramp with its run scaled to a given swing
proc swung {name swing} {
    set file [synthetic $name 0.5625e6 0 0]
    lassign [tapcal::measure::read_waves $file] time run ramp
    tapcal::measure::ramp $time [lmap value $run {expr {$value / 1.8 * $swing}}] $ramp 0.9 $name
}

test measure-run-1 {a run swing just below 0.5 V fails} -body {
    swung swing_low 0.499
} -returnCodes error -result {swing_low: run never switches}

test measure-run-2 {a run swing of exactly 0.5 V is enough} {
    format %.5f [dict get [swung swing_exact 0.5] slope_v_per_us]
} 0.56250

test measure-run-3 {a run swing just above 0.5 V is enough} {
    format %.5f [dict get [swung swing_high 0.501] slope_v_per_us]
} 0.56250

test measure-read-4 {a file of exactly 10 samples reads} {
    llength [lindex [tapcal::measure::read_waves [file join $cases ramp_samples_10.dat]] 0]
} 10

test measure-read-5 {a file of 9 samples fails} -body {
    tapcal::measure::read_waves [file join $cases ramp_samples_9.dat]
} -returnCodes error -result {tests/cases/ramp_samples_9.dat: only 9 samples}

test measure-read-6 {a repeated time point fails with its line} -body {
    tapcal::measure::read_waves [file join $cases ramp_repeated_time.dat]
} -returnCodes error -result {tests/cases/ramp_repeated_time.dat:9: time does not increase}

test measure-read-7 {an Inf sample where the 90% crossing lands fails with its line} -body {
    tapcal::measure::read_waves [file join $cases ramp_inf.dat]
} -returnCodes error -result {tests/cases/ramp_inf.dat:16: 'Inf' is not a number}

test measure-read-8 {a NaN sample fails with its line} -body {
    tapcal::measure::read_waves [file join $cases ramp_nan.dat]
} -returnCodes error -result {tests/cases/ramp_nan.dat:16: 'NaN' is not a number}

test measure-window-1 {exactly 10 samples between 10 and 90% of full scale are enough} {
    format %.4f [dict get [measured [file join $cases ramp_window_10.dat]] slope_v_per_us]
} 0.7000

test measure-window-2 {9 samples between 10 and 90% of full scale fail} -body {
    measured [file join $cases ramp_window_9.dat]
} -returnCodes error -match glob -result {*ramp_window_9.dat: only 9 samples between 10 and 90% of full scale}

# Samples every 2 ns up to SPLIT and every 8 ns after it
proc uneven {name slope bow split} {
    set lines {}
    set t 0.0
    while {$t <= 3.2e-6} {
        lappend lines [sample $t $slope $bow 0]
        set t [expr {$t + ($t < $split ? 2e-9 : 8e-9)}]
    }
    set file [tapcal::path build tests $name.dat]
    tapcal::write_file $file [join $lines \n]\n
    return $file
}

# ngspice lengthens its step where the ramp is smooth. Without weights the dense first half
# would pull the slope toward its own, about 1.7% high on this bow.
test measure-ramp-7 {an unevenly sampled bowed ramp: slope at the window centre, within 0.2%} {
    set slope 0.5625e6
    set bow -5.0e10
    set centre [expr {([crossing $slope $bow 0.09] + [crossing $slope $bow 0.81]) / 2.0}]
    set hand [expr {($slope + 2.0 * $bow * $centre) * 1e-6}]
    set result [measured [uneven uneven $slope $bow [expr {300e-9 + $centre}]]]
    expr {abs([dict get $result slope_v_per_us] / $hand - 1.0) < 0.002}
} 1

test measure-command-2 {an unknown option fails, naming it} {
    command_line measure ramp -bogus 1 [file join $cases ramp_window_10.dat]
} {1 {tapcal measure: unknown option '-bogus'}}

test measure-command-3 {-fullscale without a value fails} {
    command_line measure ramp -fullscale
} {1 {tapcal measure: option '-fullscale' needs a value}}

test measure-command-4 {a full scale that is not a positive number fails, naming it} {
    lmap value {abc 0 -1 Inf} {
        command_line measure ramp -fullscale $value [file join $cases ramp_window_10.dat]
    }
} {{1 {tapcal measure: -fullscale 'abc' is not a positive number}} {1 {tapcal measure: -fullscale '0' is not a positive number}} {1 {tapcal measure: -fullscale '-1' is not a positive number}} {1 {tapcal measure: -fullscale 'Inf' is not a positive number}}}

test measure-command-5 {a full scale of 1 V moves the window and keeps the slope} -body {
    command_line measure ramp -fullscale 1.0 [file join $cases ramp_window_10.dat]
} -match glob -result {0 {* ramp_window_10.dat
slope_v_per_us = 0.7
pedestal_mv = *
inl_pct = *}}

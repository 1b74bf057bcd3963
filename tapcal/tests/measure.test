# Ramp measurement against hand calculations on synthetic ramps

# v = pedestal + s (t - t0) + b (t - t0)^2 after a run edge at t0, written as wrdata does
proc synthetic {name slope bow pedestal {stop 3.2e-6}} {
    set start 300e-9
    set lines {}
    for {set i 0} {$i <= 3200} {incr i} {
        set t [expr {$i * $stop / 3200.0}]
        set run [expr {$t < $start - 2.5e-9 ? 0.0 : ($t > $start + 2.5e-9 ? 1.8 : 1.8 * ($t - $start + 2.5e-9) / 5e-9)}]
        set v [expr {$t < $start ? 0.0 : $pedestal + $slope * ($t - $start) + $bow * ($t - $start) ** 2}]
        lappend lines [format "%.10e %.10e %.10e %.10e" $t $run $t $v]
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

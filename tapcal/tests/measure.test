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
} -returnCodes error -result {tests/cases/ramp_repeated_time.dat:9: time does not increase by at least 1e-15 s}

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

# A copy of a straight ramp's file under build/tests, with lines replaced (index from 0) and
# each time scaled
proc edited_ramp {name replaced {scale 1.0}} {
    set lines [split [string trimright [tapcal::read_file [synthetic straight_$name 0.5625e6 0 1.2e-3]] \n] \n]
    set lines [lmap line $lines {
        lassign $line time run time_again ramp
        format "%.10e %s %.10e %s" [expr {$time * $scale}] $run [expr {$time_again * $scale}] $ramp
    }]
    foreach {index line} $replaced {
        lset lines $index $line
    }
    set file [tapcal::path build tests edited_$name.dat]
    tapcal::write_file $file [join $lines \n]\n
    return $file
}

proc read_outcome {file} {
    if {[catch {tapcal::measure::read_waves $file} message options]} {
        return "[dict get $options -errorcode]: $message"
    }
    return passes
}

# The last line loses its end and its ramp value its last digits, yet keeps four columns
test measure-read-9 {a file cut inside its last number fails with that line} {
    set file [edited_ramp cut {}]
    tapcal::write_file $file [string range [tapcal::read_file $file] 0 end-2]
    read_outcome $file
} {TAPCAL: build/tests/edited_cut.dat:3201: the last line has no end, so the file is truncated}

test measure-read-10 {a hexadecimal time fails as not a number} {
    read_outcome [edited_ramp hex {1 {0x1 0 0x1 0}}]
} {TAPCAL: build/tests/edited_hex.dat:2: '0x1' is not a number}

# Every time scaled by 1e165 leaves the range, and by 1e-300 leaves no femtosecond between points
test measure-read-11 {absurd time scales fail with their line} {
    list [read_outcome [edited_ramp large {} 1e165]] [read_outcome [edited_ramp small {} 1e-300]]
} {{TAPCAL: build/tests/edited_large.dat:2: time 1.0000000000e+156 s lies outside 0 to 1 s} {TAPCAL: build/tests/edited_small.dat:2: time does not increase by at least 1e-15 s}}

test measure-read-12 {a voltage just past either end of -100 to 100 V fails, and each end passes} {
    lmap {name value} {under -100.01 low -100 high 100 over 100.01} {
        read_outcome [edited_ramp $name [list 5 "5.0000000000e-09 0 5.0000000000e-09 $value"]]
    }
} {{TAPCAL: build/tests/edited_under.dat:6: -100.01 V lies outside -100 to 100 V} passes passes {TAPCAL: build/tests/edited_over.dat:6: 100.01 V lies outside -100 to 100 V}}

test measure-read-13 {two time columns that differ fail with their line} {
    read_outcome [edited_ramp columns {3 {3.0000000000e-09 0 3.1000000000e-09 0}}]
} {TAPCAL: build/tests/edited_columns.dat:4: the two time columns differ}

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

# Noise bench

# A raw file as the noise bench writes it, one plot for each white PSD (A^2/Hz), with COUNT points
# at 2 a decade from 10 Hz, so 10 Hz to 1 GHz by default
proc bench_raw {name psds {vector onoise_spectrum} {count 17}} {
    set text ""
    foreach psd $psds {
        append text "Title: * Noise bench: end-point noise of the slave ramp at full scale, from source and ramp_s\n" \
            "Plotname: Noise Spectral Density Curves\n" "Flags: real\n" "No. Variables: 2\n" \
            "No. Points: $count\n" "Variables:\n" "\t0\tfrequency\tfrequency grid=3\n" \
            "\t1\t$vector\tvoltage-density\n" "Values:\n"
        for {set i 0} {$i < $count} {incr i} {
            append text [format " %d\t%.15e\n\t%.15e\n\n" $i [expr {10.0 * 10.0 ** ($i / 2.0)}] [expr {sqrt($psd)}]]
        }
    }
    set file [tapcal::path build tests noise_bench $name.raw]
    tapcal::write_file $file $text
    return $file
}

# A log with each name = value pair on its own line, after a line of ngspice's that holds '=' too
proc bench_log {name values} {
    set lines {{Doing analysis at TEMP = 27.000000 and TNOM = 27.000000}}
    foreach {key value} $values {
        lappend lines "$key = $value"
    }
    set file [tapcal::path build tests noise_bench $name.log]
    tapcal::write_file $file [join $lines \n]\n
    return $file
}

# Error code and message, or passes
proc bench_outcome {log raw} {
    if {[catch {tapcal::noise::bench $log $raw 1.6e-6} message options]} {
        return "[dict get $options -errorcode]: $message"
    }
    return passes
}

# Figures of one plot against sqrt(S T / 2) / C, sqrt(k T / C) and their root sum of squares at
# T = 1.6 us. The band from 10 Hz to 1 GHz misses 2 T f1 + 1 / (pi^2 T f2) = 9.5e-5 of the white
# variance, and that share is the current's tolerance.
proc bench_check {result psd picofarads celsius} {
    set pi [expr {acos(-1.0)}]
    set capacitance [expr {$picofarads * 1e-12}]
    set current [expr {sqrt($psd * 1.6e-6 / 2.0) / $capacitance}]
    set reset [expr {sqrt(1.380649e-23 * ($celsius + 273.15) / $capacitance)}]
    set tails [expr {2.0 * 1.6e-6 * 10 + 1.0 / ($pi ** 2 * 1.6e-6 * 1e9)}]
    lassign [lmap name {current reset total} {dict get $result $name}] current_found reset_found total_found
    list [expr {abs($current_found / $current - 1.0) < $tails}] [expr {abs($reset_found / $reset - 1.0) < 1e-12}] \
        [expr {abs($total_found / hypot($current_found, $reset_found) - 1.0) < 1e-12}]
}

# S = 1e-25 A^2/Hz into 2 pF at 27 C: sqrt(S T / 2) / C = 141.42 uV, sqrt(k T / C) = 45.52 uV,
# and 148.57 uV together
test measure-noise-1 {a white PSD: current, reset and total against their hand values} {
    set results [tapcal::noise::bench [bench_log white {temp_c 27 ramp_c_pf 2}] [bench_raw white 1e-25] 1.6e-6]
    set result [lindex $results 0]
    list [llength $results] {*}[lmap name {current reset total} {format %.4g [expr {[dict get $result $name] * 1e3}]}] \
        {*}[bench_check $result 1e-25 2 27]
} {1 0.1414 0.04552 0.1486 1 1 1}

# The second plot, S = 9e-25 A^2/Hz into 4 pF at 125 C, gives 212.13, 37.07 and 215.35 uV
test measure-noise-2 {two plots with their own C and temperature give their own figures, in either order} {
    set first {1e-25 2 27}
    set second {9e-25 4 125}
    set outcome {}
    foreach {name plots} [list forward [list $first $second] backward [list $second $first]] {
        set values {}
        foreach plot $plots {
            lassign $plot psd picofarads celsius
            lappend values temp_c $celsius ramp_c_pf $picofarads
        }
        set raw [bench_raw $name [lmap plot $plots {lindex $plot 0}]]
        set results [tapcal::noise::bench [bench_log $name $values] $raw 1.6e-6]
        lappend outcome $name [llength $results]
        foreach result $results plot $plots {
            lappend outcome [format %.4g [expr {[dict get $result total] * 1e3}]] {*}[bench_check $result {*}$plot]
        }
    }
    set outcome
} {forward 2 0.1486 1 1 1 0.2153 1 1 1 backward 2 0.2153 1 1 1 0.1486 1 1 1}

# The log's line 1 is ngspice's, so the values stand on lines 2 and 3
test measure-noise-3 {ramp_c_pf just past either end of 1 fF to 1 uF fails with its line, and each end passes} {
    set raw [bench_raw white 1e-25]
    lmap {name value} {c_zero 0 c_under 0.99e-3 c_low 1e-3 c_high 1e6 c_over 1.01e6 c_absurd 1e-300} {
        bench_outcome [bench_log $name [list temp_c 27 ramp_c_pf $value]] $raw
    }
} {{TAPCAL: build/tests/noise_bench/c_zero.log:3: ramp_c_pf = 0.0 lies outside 1e-3 to 1e6} {TAPCAL: build/tests/noise_bench/c_under.log:3: ramp_c_pf = 0.00099 lies outside 1e-3 to 1e6} passes passes {TAPCAL: build/tests/noise_bench/c_over.log:3: ramp_c_pf = 1010000.0 lies outside 1e-3 to 1e6} {TAPCAL: build/tests/noise_bench/c_absurd.log:3: ramp_c_pf = 1e-300 lies outside 1e-3 to 1e6}}

test measure-noise-4 {temp_c just past either end of -200 to 500 C fails with its line, and each end passes} {
    set raw [bench_raw white 1e-25]
    lmap {name value} {t_under -200.01 t_low -200 t_high 500 t_over 500.01 t_absurd 1e9} {
        bench_outcome [bench_log $name [list temp_c $value ramp_c_pf 2]] $raw
    }
} {{TAPCAL: build/tests/noise_bench/t_under.log:2: temp_c = -200.01 lies outside -200 to 500} passes passes {TAPCAL: build/tests/noise_bench/t_over.log:2: temp_c = 500.01 lies outside -200 to 500} {TAPCAL: build/tests/noise_bench/t_absurd.log:2: temp_c = 1000000000.0 lies outside -200 to 500}}

test measure-noise-5 {one value more or fewer than the noise plots fails, for either name} {
    set raw [bench_raw pair {1e-25 9e-25}]
    lmap {name values} {
        temp_more {temp_c 27 ramp_c_pf 2 temp_c 27 ramp_c_pf 2 temp_c 27}
        temp_fewer {temp_c 27 ramp_c_pf 2 ramp_c_pf 2}
        c_more {temp_c 27 ramp_c_pf 2 temp_c 27 ramp_c_pf 2 ramp_c_pf 2}
        c_fewer {temp_c 27 ramp_c_pf 2 temp_c 27}
        pair {temp_c 27 ramp_c_pf 2 temp_c 27 ramp_c_pf 2}
    } {
        bench_outcome [bench_log $name $values] $raw
    }
} {{TAPCAL: build/tests/noise_bench/temp_more.log: 3 values of temp_c for 2 noise plots in build/tests/noise_bench/pair.raw} {TAPCAL: build/tests/noise_bench/temp_fewer.log: 1 values of temp_c for 2 noise plots in build/tests/noise_bench/pair.raw} {TAPCAL: build/tests/noise_bench/c_more.log: 3 values of ramp_c_pf for 2 noise plots in build/tests/noise_bench/pair.raw} {TAPCAL: build/tests/noise_bench/c_fewer.log: 1 values of ramp_c_pf for 2 noise plots in build/tests/noise_bench/pair.raw} passes}

test measure-noise-6 {a plot without onoise_spectrum fails, naming the raw file} {
    bench_outcome [bench_log white {temp_c 27 ramp_c_pf 2}] [bench_raw input 1e-25 inoise_spectrum]
} {TAPCAL: build/tests/noise_bench/input.raw: the plot 'Noise Spectral Density Curves' has no onoise_spectrum}

test measure-noise-7 {a garbled number in the log fails, naming the log} {
    bench_outcome [bench_log garbled {temp_c 27 ramp_c_pf 2.0x}] [bench_raw white 1e-25]
} {TAPCAL: build/tests/noise_bench/garbled.log: ramp_c_pf = '2.0x' is not a number}

test measure-noise-8 {a missing log or raw file fails, naming it} {
    set log [bench_log white {temp_c 27 ramp_c_pf 2}]
    set raw [bench_raw white 1e-25]
    set missing [tapcal::path build tests noise_bench missing]
    file delete $missing.log $missing.raw
    list [bench_outcome $missing.log $raw] [bench_outcome $log $missing.raw]
} {{TAPCAL: build/tests/noise_bench/missing.log: no such file} {TAPCAL: build/tests/noise_bench/missing.raw: no such file}}

# Point 1's value is on line 14 and point 16's on line 59
test measure-noise-9 {a garbled or cut raw file fails, naming it and the line} {
    set log [bench_log white {temp_c 27 ramp_c_pf 2}]
    set text [tapcal::read_file [bench_raw white 1e-25]]
    set lines [split $text \n]
    set garbled [tapcal::path build tests noise_bench garbled.raw]
    tapcal::write_file $garbled [join [lreplace $lines 13 13 [string replace [lindex $lines 13] 8 8 x]] \n]
    set cut [tapcal::path build tests noise_bench cut.raw]
    tapcal::write_file $cut [string range $text 0 end-8]
    list [bench_outcome $log $garbled] [bench_outcome $log $cut]
} {{TAPCAL: build/tests/noise_bench/garbled.raw:14: '3.16227x660168379e-13' is not a real number} {TAPCAL: build/tests/noise_bench/cut.raw:59: the last line has no end, so the file is truncated}}

# The spectrum's own checks in endpoint know nothing of the file, so bench must name it
test measure-noise-10 {a plot of a single point fails, naming the raw file} -body {
    bench_outcome [bench_log white {temp_c 27 ramp_c_pf 2}] [bench_raw single 1e-25 onoise_spectrum 1]
} -result {TAPCAL: build/tests/noise_bench/single.raw: plot 1: a spectrum needs at least 2 points, and this one has 1}

# A density is a root of a power, so ngspice never writes one below zero. Point 3's value
# stands on line 10 + 3 * 3 + 1.
test measure-noise-11 {a negative or absurd density fails with its line in the raw file} {
    set log [bench_log white {temp_c 27 ramp_c_pf 2}]
    set text [tapcal::read_file [bench_raw white 1e-25]]
    set lines [split $text \n]
    set negative [tapcal::path build tests noise_bench negative.raw]
    tapcal::write_file $negative [join [lreplace $lines 19 19 "\t-3.162277660168379e-13"] \n]
    set absurd [tapcal::path build tests noise_bench absurd.raw]
    tapcal::write_file $absurd [join [lreplace $lines 19 19 "\t1.0e150"] \n]
    list [bench_outcome $log $negative] [bench_outcome $log $absurd]
} {{TAPCAL: build/tests/noise_bench/negative.raw:20: onoise_spectrum -3.162277660168379e-13 lies outside 0 to 1, and a density is never negative} {TAPCAL: build/tests/noise_bench/absurd.raw:20: onoise_spectrum 1e+150 lies outside 0 to 1, and a density is never negative}}

test measure-noise-12 {a plot of no points fails with the line of its count} {
    bench_outcome [bench_log white {temp_c 27 ramp_c_pf 2}] [bench_raw empty 1e-25 onoise_spectrum 0]
} {TAPCAL: build/tests/noise_bench/empty.raw:5: No. Points '0' is not a positive whole number}

# Printed lines, with each figure rounded to 4 digits
proc bench_lines {output} {
    lmap line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            format "%s %.4g" $name $value
        } else {
            set line
        }
    }
}

# T is the 1.6 us that the log prints, so the figures are those of measure-noise-2
test measure-noise-command-1 {the command prints each plot's figures in mV, in plot order} {
    set log [bench_log command {ramp_time_s 1.6e-6 temp_c 27 ramp_c_pf 2 temp_c 125 ramp_c_pf 4}]
    lassign [command_line measure noise $log [bench_raw command {1e-25 9e-25}]] code output
    list $code [bench_lines $output]
} {0 {{* noise plot 1} {current_mv 0.1414} {reset_mv 0.04552} {vout_rms_mv 0.1486} {* noise plot 2} {current_mv 0.2121} {reset_mv 0.03707} {vout_rms_mv 0.2153}}}

test measure-noise-command-2 {-time 3.2e-6 raises white noise by sqrt(2) and leaves the reset} {
    set log [bench_log white {temp_c 27 ramp_c_pf 2}]
    lassign [command_line measure noise -time 3.2e-6 $log [bench_raw white 1e-25]] code output
    list $code [bench_lines $output]
} {0 {{* noise plot 1} {current_mv 0.2} {reset_mv 0.04552} {vout_rms_mv 0.2051}}}

test measure-noise-command-3 {a file failure is a Tapcal error at the command line, naming the file} {
    set raw [bench_raw white 1e-25]
    set missing [tapcal::path build tests noise_bench missing.log]
    file delete $missing
    list [command_line measure noise $missing $raw] \
        [command_line measure noise [bench_log c_zero {ramp_time_s 1.6e-6 temp_c 27 ramp_c_pf 0}] $raw]
} {{1 {tapcal measure: build/tests/noise_bench/missing.log: no such file}} {1 {tapcal measure: build/tests/noise_bench/c_zero.log:4: ramp_c_pf = 0.0 lies outside 1e-3 to 1e6}}}

test measure-noise-command-4 {anything but a log and a raw file fails with the usage} {
    set log [bench_log white {temp_c 27 ramp_c_pf 2}]
    set raw [bench_raw white 1e-25]
    list [command_line measure noise] [command_line measure noise $log] [command_line measure noise $log $raw $raw]
} {{1 {tapcal measure: usage: tapcal measure noise ?-time S? LOG RAW}} {1 {tapcal measure: usage: tapcal measure noise ?-time S? LOG RAW}} {1 {tapcal measure: usage: tapcal measure noise ?-time S? LOG RAW}}}

test measure-noise-command-5 {-time without a value fails} {
    command_line measure noise -time
} {1 {tapcal measure: option '-time' needs a value}}

test measure-noise-command-6 {a time that is not a positive number fails, naming it} {
    set log [bench_log white {temp_c 27 ramp_c_pf 2}]
    set raw [bench_raw white 1e-25]
    lmap value {0 abc} {
        command_line measure noise -time $value $log $raw
    }
} {{1 {tapcal measure: -time '0' is not a positive number}} {1 {tapcal measure: -time 'abc' is not a positive number}}}

test measure-noise-command-7 {an unknown option fails, naming it} {
    command_line measure noise -bogus 1 [bench_log white {temp_c 27 ramp_c_pf 2}] [bench_raw white 1e-25]
} {1 {tapcal measure: unknown option '-bogus'}}

test measure-noise-command-8 {without -time a log that prints no ramp time, or none above zero, fails} {
    set raw [bench_raw white 1e-25]
    list [command_line measure noise [bench_log no_time {temp_c 27 ramp_c_pf 2}] $raw] \
        [command_line measure noise [bench_log zero_time {ramp_time_s 0 temp_c 27 ramp_c_pf 2}] $raw]
} {{1 {tapcal measure: build/tests/noise_bench/no_time.log: no value of ramp_time_s}} {1 {tapcal measure: build/tests/noise_bench/zero_time.log:2: ramp_time_s = 0.0 lies outside 1e-12 to 1 s}}}

test measure-noise-command-9 {-time and the log's ramp time just past either end of 1 ps to 1 s fail, and each end passes} {
    set raw [bench_raw white 1e-25]
    set log [bench_log white {temp_c 27 ramp_c_pf 2}]
    set results [lmap value {0.99e-12 1e-12 1 1.01 1e300 1e-300} {
        lindex [command_line measure noise -time $value $log $raw] 0
    }]
    lappend results [command_line measure noise [bench_log long_time {ramp_time_s 1.01 temp_c 27 ramp_c_pf 2}] $raw]
} {1 0 0 1 1 1 {1 {tapcal measure: build/tests/noise_bench/long_time.log:2: ramp_time_s = 1.01 lies outside 1e-12 to 1 s}}}

# Samples of v = t^2 at t = 0, 1, 3, 4 and 7 weigh 0.5, 1.5, 1.5, 2 and 1.5, half the span
# to their neighbours. The weighted least squares then give a slope of 1051 / 139 = 7.561151
# and an intercept of -9.249743, worked out from those weights alone.
test measure-fit-1 {the weighted fit of five uneven samples against its hand value} {
    lassign [tapcal::measure::fit {0 0 1 1 3 9 4 16 7 49}] slope intercept
    list [format %.6f $slope] [format %.6f $intercept]
} {7.561151 -9.249743}

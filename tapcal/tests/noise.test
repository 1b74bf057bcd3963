# Raw files from ngspice, and the end-point noise of the ramp capacitor against hand values

# LINES with line NUMBER (counted from 1) replaced by the lines given, or deleted, as text
proc noise_edit {lines number args} {
    set index [expr {$number - 1}]
    return [join [lreplace $lines $index $index {*}$args] \n]\n
}

# Garbled copies of the small file, made once under build/tests/noise
proc noise_edits {} {
    global noise_edited
    if {[info exists noise_edited]} {
        return
    }
    set small [tapcal::read_file [noise_deck_file noise_small.raw]]
    set lines [lrange [split $small \n] 0 end-1]
    if {[llength $lines] != 24 || [lrange $lines 5 6] ne {{No. Variables: 3} {No. Points: 3}}} {
        error "noise_small.raw is not the plot of 3 variables and 3 points in 24 lines that the edits expect"
    }
    set value [lindex $lines 18]

    # line 19 is the second value of point 1, and line 23 the last value of the file
    set edits [dict create \
        noise_points_short [noise_edit $lines 7 {No. Points: 4}]$small \
        noise_points_long [noise_edit $lines 7 {No. Points: 2}] \
        noise_values_short [noise_edit $lines 18] \
        noise_values_long [noise_edit $lines 18 [lindex $lines 17] [lindex $lines 17]] \
        noise_variables [noise_edit $lines 6 {No. Variables: 4}] \
        noise_garbled [noise_edit $lines 19 [string replace $value 14 14 x]] \
        noise_nan [noise_edit $lines 19 \tnan] \
        noise_inf [noise_edit $lines 19 \tinf] \
        noise_comma [noise_edit $lines 19 $value,0.000000000000000e+00] \
        noise_header [join [lrange $lines 0 7] \n]\n \
        noise_truncated [join [lrange $lines 0 19] \n]\n \
        noise_inside [join [lrange $lines 0 21] \n]\n \
        noise_cut [join [lrange $lines 0 21] \n]\n[string range [lindex $lines 22] 0 8] \
        noise_empty {}]

    set folder [tapcal::path build tests noise]
    file delete -force $folder
    dict for {name text} $edits {
        tapcal::write_file [file join $folder $name.raw] $text
    }
    set noise_edited 1
}

# The deck's own files come from its run folder, and every other name from build/tests/noise
proc noise_path {name} {
    if {$name in {noise_good.raw noise_small.raw noise_binary.raw noise_complex.raw}} {
        return [noise_deck_file $name]
    }
    noise_edits
    return [tapcal::path build tests noise $name]
}

proc noise_read {name} {
    tapcal::noise::read_raw [noise_path $name]
}

# Frequency and PSD (A^2/Hz) of a noise plot whose output is a current into 1 ohm
proc noise_spectrum {plot name {every 1}} {
    set frequencies {}
    set psd {}
    set index 0
    foreach frequency [dict get $plot values frequency] density [dict get $plot values $name] {
        if {$index % $every == 0} {
            lappend frequencies $frequency
            lappend psd [expr {$density ** 2}]
        }
        incr index
    }
    return [list $frequencies $psd]
}

# K / f^n at POINTS a decade from f1 to f2, both ends included
proc noise_power_law {k n f1 f2 points} {
    set count [expr {round($points * log10($f2 / $f1))}]
    set frequencies {}
    set psd {}
    for {set i 0} {$i <= $count} {incr i} {
        set frequency [expr {$f1 * ($f2 / $f1) ** (double($i) / $count)}]
        lappend frequencies $frequency
        lappend psd [expr {$k / $frequency ** $n}]
    }
    return [list $frequencies $psd]
}

proc noise_within {value hand tolerance} {
    expr {abs($value / $hand - 1.0) < $tolerance}
}

# A plain midpoint sum with the exact sinc^2 over the whole range, for comparison. Its steps
# are 1/(40 T) at most, which resolves every lobe.
proc noise_reference {frequencies psd time capacitance} {
    set pi [expr {acos(-1.0)}]
    set sum 0.0
    set segment 1
    set f [lindex $frequencies 0]
    set stop [lindex $frequencies end]
    while {$f < $stop} {
        set next [expr {min($stop, $f + 1.0 / (40.0 * $time), $f * 1.01)}]
        set middle [expr {($f + $next) / 2.0}]
        while {[lindex $frequencies $segment] < $middle} {
            incr segment
        }
        set a [lindex $frequencies $segment-1]
        set b [lindex $frequencies $segment]
        set fraction [expr {log($middle / $a) / log($b / $a)}]
        set density [expr {exp((1.0 - $fraction) * log([lindex $psd $segment-1]) + $fraction * log([lindex $psd $segment]))}]
        set phase [expr {$pi * $middle * $time}]
        set sum [expr {$sum + $density * (sin($phase) / $phase) ** 2 * ($next - $f)}]
        set f $next
    }
    return [expr {$time / $capacitance * sqrt($sum)}]
}

# Reading

test noise-read-1 {the good file holds its noise plot and the appended total} {
    set plots [noise_read noise_good.raw]
    lassign $plots spectrum total
    list [llength $plots] [dict get $spectrum name] [dict get $spectrum variables] \
        [llength [dict get $spectrum values frequency]] [lindex [dict get $spectrum values frequency] end] \
        [lindex [dict get $spectrum values onoise_spectrum] 0] [dict get $total name] \
        [dict get $total values v(onoise_total)]
} {2 {Noise Spectral Density Curves} {frequency onoise.m.x1.msky130_fd_pr__pfet_01v8 onoise.m.x2.msky130_fd_pr__pfet_01v8 onoise_spectrum} 81 1000000000.000004 3.878244686612503e-12 {Integrated Noise} 3.328432535307684e-9}

test noise-read-2 {the small file reads with exactly No. Points and No. Variables} {
    set plot [lindex [noise_read noise_small.raw] 0]
    list [dict get $plot values frequency] [dict get $plot values onoise.m.x2.msky130_fd_pr__pfet_01v8]
} {{10.0 100.0 1000.0} {1.033392080366202e-12 3.289406746464236e-13 1.105994801261297e-13}}

test noise-read-3 {the deck writes all four of its files} {
    lmap name {noise_good.raw noise_small.raw noise_binary.raw noise_complex.raw} {
        file isfile [noise_deck_file $name]
    }
} {1 1 1 1}

test noise-read-4 {a missing file fails} -body {
    noise_read noise_missing.raw
} -returnCodes error -result {build/tests/noise/noise_missing.raw: no such file}

test noise-read-5 {an empty file has no plot} -body {
    noise_read noise_empty.raw
} -returnCodes error -result {build/tests/noise/noise_empty.raw: no plot}

test noise-read-6 {fewer points than No. Points fail where the plot ends} -body {
    noise_read noise_points_short.raw
} -returnCodes error -result {build/tests/noise/noise_points_short.raw:23: the values hold 3 points, and No. Points is 4}

test noise-read-7 {more points than No. Points fail at the extra point} -body {
    noise_read noise_points_long.raw
} -returnCodes error -result {build/tests/noise/noise_points_long.raw:21: more points than No. Points (2)}

test noise-read-8 {a point short of a value fails at its line} -body {
    noise_read noise_values_short.raw
} -returnCodes error -result {build/tests/noise/noise_values_short.raw:17: No. Variables is 3, and point 1 has 2}

test noise-read-9 {a point with an extra value fails at the value} -body {
    noise_read noise_values_long.raw
} -returnCodes error -result {build/tests/noise/noise_values_long.raw:20: point 1 has more values than No. Variables (3)}

test noise-read-10 {fewer variables listed than No. Variables fail} -body {
    noise_read noise_variables.raw
} -returnCodes error -result {build/tests/noise/noise_variables.raw:12: 3 variables are listed, and No. Variables is 4}

test noise-read-11 {a value that is not a finite real number fails with its line} {
    lmap name {noise_garbled.raw noise_nan.raw noise_inf.raw noise_comma.raw} {
        set file [noise_path $name]
        catch {tapcal::noise::read_raw $file} message
        set message
    }
} {{build/tests/noise/noise_garbled.raw:19: '3.28940674646x236e-13' is not a real number} {build/tests/noise/noise_nan.raw:19: 'nan' is not a real number} {build/tests/noise/noise_inf.raw:19: 'inf' is not a real number} {build/tests/noise/noise_comma.raw:19: '3.289406746464236e-13,0.000000000000000e+00' is not a real number}}

test noise-read-12 {a complex plot written by ngspice fails at its flags} -body {
    noise_read noise_complex.raw
} -returnCodes error -result {build/runs/case_noise_deck/noise_complex.raw:5: plot 'AC Analysis' is complex, and only real plots are read}

test noise-read-13 {a binary file written by ngspice fails} -body {
    noise_read noise_binary.raw
} -returnCodes error -result {build/runs/case_noise_deck/noise_binary.raw:12: binary values, so the file must be written with 'set filetype=ascii'}

test noise-read-14 {truncated files fail, wherever they are cut} {
    lmap name {noise_header.raw noise_truncated.raw noise_inside.raw noise_cut.raw} {
        set file [noise_path $name]
        catch {tapcal::noise::read_raw $file} message
        set message
    }
} {{build/tests/noise/noise_header.raw:8: the file ends before the values of the plot that starts on line 1} {build/tests/noise/noise_truncated.raw:19: the file ends after 2 of 3 points} {build/tests/noise/noise_inside.raw:22: the file ends inside point 2} {build/tests/noise/noise_cut.raw:23: the last line has no end, so the file is truncated}}

test noise-read-15 {every failure is a Tapcal error} {
    lmap name {noise_missing.raw noise_empty.raw noise_complex.raw noise_cut.raw} {
        set file [noise_path $name]
        catch {tapcal::noise::read_raw $file} message options
        dict get $options -errorcode
    }
} {TAPCAL TAPCAL TAPCAL TAPCAL}

# End point. The hand values use T = 1.6 us and C = 2 pF, so T / C = 8e5 ohm.

# White noise: S T / (2 C^2) = 1e-25 * 0.8e-6 / 4e-24, so 0.14142 mV.
test noise-endpoint-1 {white noise from 10 Hz to 1 GHz against sqrt(S T / 2) / C, within 0.5%} {
    set hand 1.4142e-4
    set spectra [list {{10 1e9} {1e-25 1e-25}} [noise_power_law 1e-25 0 10 1e9 2] [noise_power_law 1e-25 0 10 1e9 50]]
    lmap spectrum $spectra {
        noise_within [tapcal::noise::endpoint {*}$spectrum 1.6e-6 2e-12] $hand 0.005
    }
} {1 1 1}

# The same with the two missing tails taken off: 2 T f1 = 3.2e-5 of the variance below 10 Hz
# and 1 / (pi^2 T f2) = 6.33e-5 above 1 GHz. This checks the fine steps, which 0.5% can't.
test noise-endpoint-2 {white noise against the hand value less its tails, within 1e-6} {
    set pi [expr {acos(-1.0)}]
    set hand [expr {1.4142136e-4 * sqrt(1.0 - 2.0 * 1.6e-6 * 10 - 1.0 / ($pi ** 2 * 1.6e-6 * 1e9))}]
    noise_within [tapcal::noise::endpoint {10 1e9} {1e-25 1e-25} 1.6e-6 2e-12] $hand 1e-6
} 1

# With sinc^2 integrated by parts, the band from 0.5 / T to 1 / T holds
# (Si(2 pi) - Si(pi)) / pi + 2 / pi^2 = (1.41815 - 1.85194) / pi + 0.20264 = 0.064564 of 1 / T.
# A factor of 2 on T inside the sinc moves the band onto other lobes and changes this
# several times over.
test noise-endpoint-3 {a band from 0.5 / T to 1 / T against the integral of sinc^2, within 0.5%} {
    set hand [expr {8e5 * sqrt(1e-25 * 0.064564 / 1.6e-6)}]
    set result [tapcal::noise::endpoint {312.5e3 625e3} {1e-25 1e-25} 1.6e-6 2e-12]
    list [format %.4g $hand] [noise_within $result $hand 0.005]
} {5.082e-05 1}

test noise-endpoint-4 {white noise scales with sqrt(T) and 1 / C} {
    set base [tapcal::noise::endpoint {10 1e9} {1e-25 1e-25} 1.6e-6 2e-12]
    set longer [tapcal::noise::endpoint {10 1e9} {1e-25 1e-25} 3.2e-6 2e-12]
    set larger [tapcal::noise::endpoint {10 1e9} {1e-25 1e-25} 1.6e-6 4e-12]
    list [noise_within [expr {$longer / $base}] [expr {sqrt(2.0)}] 0.001] \
        [noise_within [expr {$larger / $base}] 0.5 1e-9]
} {1 1}

# Far below 1 / T the weight is (T / C)^2, so K / f from 10 Hz to 1 kHz gives
# (T / C) sqrt(K ln 100) = 8e5 * sqrt(1e-20 * 4.6052) = 0.17168 mV.
test noise-endpoint-5 {1/f noise from 10 Hz to 1 kHz against (T / C) sqrt(K ln(f2 / f1)), within 0.5%} {
    set hand 1.7168e-4
    set spectra [list {{10 1e3} {1e-21 1e-23}} [noise_power_law 1e-20 1 10 1e3 2] [noise_power_law 1e-20 1 10 1e3 50]]
    lmap spectrum $spectra {
        noise_within [tapcal::noise::endpoint {*}$spectrum 1.6e-6 2e-12] $hand 0.005
    }
} {1 1 1}

# With T doubled, 1/f noise far below 1 / T doubles, while white noise grows by sqrt(2) only.
test noise-endpoint-6 {1/f noise far below 1 / T scales with T / C} {
    set base [tapcal::noise::endpoint {10 1e3} {1e-21 1e-23} 1.6e-6 2e-12]
    set longer [tapcal::noise::endpoint {10 1e3} {1e-21 1e-23} 3.2e-6 2e-12]
    set larger [tapcal::noise::endpoint {10 1e3} {1e-21 1e-23} 1.6e-6 4e-12]
    list [noise_within [expr {$longer / $base}] 2.0 1e-4] [noise_within [expr {$larger / $base}] 0.5 1e-9]
} {1 1}

# K / f^2 with K = 1e-20 from 10 Hz to 1 kHz gives 8e5 * sqrt(1e-20 * (0.1 - 0.001)) = 25.171 uV.
# Linear interpolation between the same two points would give about 7 times that.
test noise-endpoint-7 {two points of a 1/f^2 spectrum below 1 / T give the exact integral} {
    set result [tapcal::noise::endpoint {10 1e3} {1e-22 1e-26} 1.6e-6 2e-12]
    noise_within $result 2.5171e-5 1e-4
} 1

# Above the switch-over the weight is (T / C)^2 / (2 (pi f T)^2). K / f^2 with K = 1e-9 from
# 100 MHz to 1 GHz gives sqrt(K / (6 pi^2 C^2) (f1^-3 - f2^-3)) = 2.0537 uV.
test noise-endpoint-8 {two points of a 1/f^2 spectrum above the switch-over give the exact integral} {
    set result [tapcal::noise::endpoint {1e8 1e9} {1e-25 1e-27} 1.6e-6 2e-12]
    noise_within $result 2.0537e-6 1e-4
} 1

test noise-endpoint-9 {the switch-over from 10 to 80 lobes moves the result by less than 0.5%} {
    set plot [lindex [noise_read noise_good.raw] 0]
    set spectra [list {{10 1e9} {1e-25 1e-25}} {{10 1e9} {1e-21 1e-29}} [noise_spectrum $plot onoise_spectrum]]
    set worst 0.0
    foreach spectrum $spectra {
        set base [tapcal::noise::endpoint {*}$spectrum 1.6e-6 2e-12]
        foreach lobes {10 20 80} {
            set result [tapcal::noise::endpoint {*}$spectrum 1.6e-6 2e-12 $lobes]
            set worst [expr {max($worst, abs($result / $base - 1.0))}]
        }
    }
    expr {$worst < 0.005}
} 1

# The spectrum is close to K / f + S, with K = 1.5e-22 A^2 (f times the PSD at 10 Hz) and
# S = 1.107e-26 A^2/Hz (at 1 GHz). The white part gives sqrt(S T / 2) / C = 47.05 uV. For the
# 1/f part, the integral of sinc^2(pi f T) / f from f1 up is ln(1 / (pi f1 T)) + 3/2 - gamma - ln 2
# = 9.898 + 0.230 = 10.128, so (T / C) sqrt(10.128 K) = 31.18 uV. Together they give 56.44 uV.
test noise-endpoint-10 {the ngspice spectrum against the hand value, within 1%, and a plain midpoint sum} {
    set plot [lindex [noise_read noise_good.raw] 0]
    set spectrum [noise_spectrum $plot onoise_spectrum]
    set result [tapcal::noise::endpoint {*}$spectrum 1.6e-6 2e-12]
    list [noise_within $result 56.44e-6 0.01] [noise_within $result [noise_reference {*}$spectrum 1.6e-6 2e-12] 0.001]
} {1 1}

# The pfets' 1/f corner is near 100 kHz, where log-log interpolation of the sum of the two
# slopes misses most, so 2 points a decade are held to 1% only.
test noise-endpoint-11 {the ngspice spectrum at 2 points a decade against 10, within 1%} {
    set plot [lindex [noise_read noise_good.raw] 0]
    set dense [tapcal::noise::endpoint {*}[noise_spectrum $plot onoise_spectrum] 1.6e-6 2e-12]
    set sparse [tapcal::noise::endpoint {*}[noise_spectrum $plot onoise_spectrum 5] 1.6e-6 2e-12]
    noise_within $sparse $dense 0.01
} 1

# A PSD of exactly 0 passes. Log-log interpolation has no meaning next to it, so that segment
# is linear. S rising from 0 at 10 Hz to 1e-25 at 1 kHz gives 8e5 * sqrt(1e-25 * 990 / 2) = 5.6285 uV.
test noise-endpoint-12 {a PSD of exactly 0 passes, with a linear segment next to it} {
    list [tapcal::noise::endpoint {10 1e3} {0 0} 1.6e-6 2e-12] \
        [noise_within [tapcal::noise::endpoint {10 1e3} {0 1e-25} 1.6e-6 2e-12] 5.6285e-6 1e-4]
} {0.0 1}

# Error code and message, or passes
proc noise_failure {frequencies psd {time 1.6e-6} {capacitance 2e-12} {lobes 40}} {
    if {[catch {tapcal::noise::endpoint $frequencies $psd $time $capacitance $lobes} message options]} {
        return "[dict get $options -errorcode]: $message"
    }
    return passes
}

test noise-endpoint-13 {point counts: 1 point fails, 2 pass, unequal lists fail} {
    list [noise_failure {10} {1e-25}] [noise_failure {10 1e3} {1e-25 1e-25}] \
        [noise_failure {10 1e2 1e3} {1e-25 1e-25}] [noise_failure {10 1e3} {1e-25 1e-25 1e-25}] \
        [noise_failure {} {}]
} {{TAPCAL: a spectrum needs at least 2 points, and this one has 1} passes {TAPCAL: 3 frequencies and 2 PSD values} {TAPCAL: 2 frequencies and 3 PSD values} {TAPCAL: a spectrum needs at least 2 points, and this one has 0}}

test noise-endpoint-14 {frequencies must rise and be positive numbers} {
    list [noise_failure {10 10} {1e-25 1e-25}] [noise_failure {10 10.000001} {1e-25 1e-25}] \
        [noise_failure {10 1e3 100} {1e-25 1e-25 1e-25}] [noise_failure {0 1e3} {1e-25 1e-25}] \
        [noise_failure {-10 1e3} {1e-25 1e-25}] [noise_failure {1e-3 1e3} {1e-25 1e-25}] \
        [noise_failure {10 abc} {1e-25 1e-25}] [noise_failure {10 Inf} {1e-25 1e-25}]
} {{TAPCAL: frequencies do not increase at 10 Hz} passes {TAPCAL: frequencies do not increase at 100 Hz} {TAPCAL: frequency '0' is not a positive number} {TAPCAL: frequency '-10' is not a positive number} passes {TAPCAL: frequency 'abc' is not a positive number} {TAPCAL: frequency 'Inf' is not a positive number}}

test noise-endpoint-15 {a PSD must be a number and not negative} {
    list [noise_failure {10 1e3} {1e-25 -1e-40}] [noise_failure {10 1e3} {1e-25 1e-40}] \
        [noise_failure {10 1e3} {abc 1e-25}] [noise_failure {10 1e3} {NaN 1e-25}] \
        [noise_failure {10 1e3} {1e-25 Inf}]
} {{TAPCAL: PSD '-1e-40' at 1e3 Hz is negative} passes {TAPCAL: PSD 'abc' at 10 Hz is not a number} {TAPCAL: PSD 'NaN' at 10 Hz is not a number} {TAPCAL: PSD 'Inf' at 1e3 Hz is not a number}}

test noise-endpoint-16 {T and C must be positive numbers} {
    set spectrum {{10 1e3} {1e-25 1e-25}}
    list [noise_failure {*}$spectrum 0 2e-12] [noise_failure {*}$spectrum -1.6e-6 2e-12] \
        [noise_failure {*}$spectrum abc 2e-12] [noise_failure {*}$spectrum 1e-15 2e-12] \
        [noise_failure {*}$spectrum 1.6e-6 0] [noise_failure {*}$spectrum 1.6e-6 -2e-12] \
        [noise_failure {*}$spectrum 1.6e-6 Inf] [noise_failure {*}$spectrum 1.6e-6 1e-18]
} {{TAPCAL: T '0' is not a positive number} {TAPCAL: T '-1.6e-6' is not a positive number} {TAPCAL: T 'abc' is not a positive number} passes {TAPCAL: C '0' is not a positive number} {TAPCAL: C '-2e-12' is not a positive number} {TAPCAL: C 'Inf' is not a positive number} passes}

test noise-endpoint-17 {the switch-over must be a whole number of lobes, 1 or more} {
    set spectrum {{10 1e3} {1e-25 1e-25}}
    list [noise_failure {*}$spectrum 1.6e-6 2e-12 0] [noise_failure {*}$spectrum 1.6e-6 2e-12 1] \
        [noise_failure {*}$spectrum 1.6e-6 2e-12 2.5]
} {{TAPCAL: lobes '0' is not a positive whole number} passes {TAPCAL: lobes '2.5' is not a positive whole number}}

# K / f through 1 / T. With x = pi f T the weight sinc^2(x) df / f becomes sin^2 x / x^3 dx, whose
# antiderivative is -sin^2 x / (2 x^2) - sin 2x / (2 x) + Ci(2x). From x1 = pi 10 Hz T to
# x2 = pi 1 GHz T this gives 3/2 - gamma - ln(2 x1) - 1 / (4 x2^2) = 10.1278, and the terms left
# out (x1^2 / 6 and those in x2^-3) are below 1e-10 of it. With K = 1e-20 the hand value is
# 8e5 * sqrt(1e-20 * 10.1278) = 0.254594 mV.
# The tolerance is set by the tail above the switch-over at 40 / T, which holds
# 1 / (4 (40 pi)^2) = 1.6e-6 of the variance. Dropping that tail moves the result by -7.6e-7 and
# doubling it by +8.1e-7, so 2e-7 catches both, and the fine steps stay within 3e-8 here.
test noise-endpoint-18 {1/f noise from 10 Hz to 1 GHz against the closed form through 1 / T, within 2e-7} {
    set pi [expr {acos(-1.0)}]
    set gamma 0.5772156649015329
    set low [expr {$pi * 10 * 1.6e-6}]
    set high [expr {$pi * 1e9 * 1.6e-6}]
    set hand [expr {8e5 * sqrt(1e-20 * (1.5 - $gamma - log(2.0 * $low) - 1.0 / (4.0 * $high ** 2)))}]
    set spectra [list {{10 1e9} {1e-21 1e-29}} [noise_power_law 1e-20 1 10 1e9 10]]
    list [format %.6g $hand] {*}[lmap spectrum $spectra {
        noise_within [tapcal::noise::endpoint {*}$spectrum 1.6e-6 2e-12] $hand 2e-7
    }]
} {0.000254594 1 1}

# The density rows of tapcal check read both spectra at the same frequencies
test noise-at-1 {a grid point gives its own value, and a point inside a 1/f segment the 1/f value} {
    set frequencies {10 100 1e4}
    set psd {1e-23 1e-24 1e-26}
    list [tapcal::noise::at $frequencies $psd 100] [tapcal::noise::at $frequencies $psd 1e4] \
        [noise_within [tapcal::noise::at $frequencies $psd 31.6227766] 3.16227766e-24 1e-9] \
        [noise_within [tapcal::noise::at $frequencies $psd 1e3] 1e-25 1e-9]
} {1e-24 1e-26 1 1}

test noise-at-2 {a frequency just outside the spectrum fails on either side} {
    set frequencies {10 100 1e4}
    set psd {1e-23 1e-24 1e-26}
    lmap frequency {9.99 10 1e4 10001} {
        if {[catch {tapcal::noise::at $frequencies $psd $frequency} message options]} {
            list [dict get $options -errorcode] $message
        } else {
            string cat passes
        }
    }
} {{TAPCAL {9.99 Hz lies outside the spectrum, 10 to 1e4 Hz}} passes passes {TAPCAL {10001 Hz lies outside the spectrum, 10 to 1e4 Hz}}}

test noise-at-3 {the ngspice grid at 20 points a decade holds 100 Hz, 10 kHz and 100 kHz within rounding} {
    set frequencies {}
    set psd {}
    for {set i 0} {$i <= 160} {incr i} {
        lappend frequencies [expr {10.0 * 10.0 ** ($i / 20.0)}]
        lappend psd [expr {1e-20 / (10.0 * 10.0 ** ($i / 20.0))}]
    }
    lmap frequency {100 1e4 1e5} {
        noise_within [tapcal::noise::at $frequencies $psd $frequency] [expr {1e-20 / $frequency}] 1e-9
    }
} {1 1 1}

# trnoise transient of the shared current against the weighted integral of its .noise spectrum

# T, trnoise's sample step NT = T / 64, and the ramps that count. 4000 ramps give the spread of the
# end points a relative standard deviation of 1 / sqrt(2 (N - 1)) = 1.1%.
set trnoise_ramp 1.6e-6
set trnoise_step 25e-9
set trnoise_windows 4000

# The PSD is 1/f plus a floor up to 300 kHz. Above it the stack's middle node lets the upper
# device's noise through and the PSD rises to twice the floor near 10 MHz, which S_w + K / f
# can't follow. Fitting that rise would lift S_w over the band that carries most of the weight,
# so the fit stops at 300 kHz and the rise shows in the comparison with .noise instead.
set trnoise_band {10 300e3}

# The noise bench at tt, once

# Frequencies, PSD (A^2/Hz), capacitance (F) and weighted current figure (V) of the noise bench at
# the ratio 1.0. The bench runs on the first call only. A failed run is kept, and every later call
# fails with its message instead of running ngspice again.
proc trnoise_bench {} {
    global trnoise_bench_run trnoise_ramp
    if {![info exists trnoise_bench_run]} {
        set code [catch {
            set header [tapcal::kit::header [tapcal::kit::corner tt]]
            tapcal::ngspice::run case_trnoise_bench [tapcal::ngspice::deck [tapcal::path benches noise.sp] $header]
            set folder [tapcal::path build runs case_trnoise_bench]
            trnoise_bench_read [file join $folder run.log] [file join $folder noise.raw] $trnoise_ramp
        } result options]
        set trnoise_bench_run [list $code $result $options]
    }
    lassign $trnoise_bench_run code result options
    if {$code} {
        return -options $options $result
    }
    return $result
}

# The bench prints '* ratio R' ahead of each plot, which finds the plot of 1.0
proc trnoise_bench_read {log raw ramp} {
    set ratios {}
    foreach line [split [tapcal::read_file $log] \n] {
        if {[regexp {^\* ratio (\S+)$} [string trim $line] -> ratio]} {
            lappend ratios $ratio
        }
    }
    set figures [tapcal::noise::bench $log $raw $ramp]
    if {[llength $ratios] != [llength $figures]} {
        tapcal::fail "[tapcal::relative $log]: [llength $ratios] ratios for [llength $figures] noise plots"
    }
    set index [lsearch -exact $ratios 1.0]
    if {$index < 0} {
        tapcal::fail "[tapcal::relative $log]: no plot at the ratio 1.0 among $ratios"
    }
    set plot [lindex [tapcal::noise::read_raw $raw] $index]
    set figure [lindex $figures $index]
    return [dict create frequencies [dict get $plot values frequency] \
        psd [lmap value [dict get $plot values onoise_spectrum] {expr {$value ** 2}}] \
        capacitance [dict get $figure capacitance] current [dict get $figure current]]
}

# Fit and trnoise parameters

# S_w + K / f through the PSD from LOW to HIGH. The least squares are taken on the relative
# error, so that the 1/f decades and the floor count alike.
proc trnoise_fit {frequencies psd low high} {
    foreach name {aa ab bb a b} {
        set sum($name) 0.0
    }
    set count 0
    foreach frequency $frequencies density $psd {
        if {![tapcal::is_number $frequency]} {
            tapcal::fail "frequency '$frequency' is not a number"
        }
        if {![tapcal::is_number $density]} {
            tapcal::fail "PSD '$density' at $frequency Hz is not a number"
        }
        if {$frequency < $low || $frequency > $high} {
            continue
        }
        if {$density <= 0} {
            tapcal::fail "PSD '$density' at $frequency Hz is not positive"
        }
        set a [expr {1.0 / $density}]
        set b [expr {1.0 / ($frequency * $density)}]
        set sum(aa) [expr {$sum(aa) + $a * $a}]
        set sum(ab) [expr {$sum(ab) + $a * $b}]
        set sum(bb) [expr {$sum(bb) + $b * $b}]
        set sum(a) [expr {$sum(a) + $a}]
        set sum(b) [expr {$sum(b) + $b}]
        incr count
    }
    if {$count < 2} {
        tapcal::fail "the fit needs at least 2 PSD points from $low to $high Hz, and finds $count"
    }

    set determinant [expr {$sum(aa) * $sum(bb) - $sum(ab) ** 2}]
    set white [expr {($sum(a) * $sum(bb) - $sum(b) * $sum(ab)) / $determinant}]
    set flicker [expr {($sum(aa) * $sum(b) - $sum(ab) * $sum(a)) / $determinant}]
    if {!($white > 0) || !($flicker > 0)} {
        tapcal::fail [format "the fit from %s to %s Hz gives S_w = %.4g and K = %.4g, and both must be positive" \
            $low $high $white $flicker]
    }
    return [dict create white $white flicker $flicker]
}

# Largest relative miss of the fit from LOW to HIGH
proc trnoise_miss {fit frequencies psd low high} {
    set worst 0.0
    foreach frequency $frequencies density $psd {
        if {$frequency >= $low && $frequency <= $high} {
            set model [expr {[dict get $fit white] + [dict get $fit flicker] / $frequency}]
            set worst [expr {max($worst, abs($model / $density - 1.0))}]
        }
    }
    return $worst
}

# trnoise's NA and NAMP for a one-sided S_w + K / f (A^2/Hz) at the sample step NT.
# White samples of rms NA every NT, joined by straight lines, have the one-sided PSD
# 2 NA^2 NT sinc^4(pi f NT), so NA = sqrt(S_w / (2 NT)). Kasdin's filter (1 - z^-1)^(-1/2) on
# white samples of rms NAMP gives the one-sided NAMP^2 NT / sin(pi f NT) times the same sinc^4,
# which is NAMP^2 / (pi f) well below 1 / NT, so NAMP = sqrt(pi K) for any NT.
proc trnoise_parameters {fit step} {
    set pi [expr {acos(-1.0)}]
    return [dict create white [expr {sqrt([dict get $fit white] / (2.0 * $step))}] \
        flicker [expr {sqrt($pi * [dict get $fit flicker])}]]
}

# Weighted integral (V) of the fit over the bench's frequencies, each part on its own
proc trnoise_fit_figures {fit frequencies ramp capacitance} {
    set white [lmap frequency $frequencies {dict get $fit white}]
    set flicker [lmap frequency $frequencies {expr {[dict get $fit flicker] / $frequency}}]
    return [dict create white [tapcal::noise::endpoint $frequencies $white $ramp $capacitance] \
        flicker [tapcal::noise::endpoint $frequencies $flicker $ramp $capacitance]]
}

# The spread the transient should show for the fit. The straight lines between trnoise's samples
# take NT / (2 T) of the white variance away, which is 0.8% at NT = T / 64. The transient holds
# no 1/f power below about 1 / (its length), 0.1% of the variance here, so that part is left in.
proc trnoise_expected {figures ramp step} {
    set white [dict get $figures white]
    set flicker [dict get $figures flicker]
    return [expr {sqrt($white ** 2 * (1.0 - $step / (2.0 * $ramp)) + $flicker ** 2)}]
}

# Deck and runs

# The test deck with its placeholders filled from a dict of names and values, such as STEP 25e-9
proc trnoise_deck {values} {
    set file [tapcal::path tests cases noise_trnoise.sp]
    set text [tapcal::read_file $file]
    dict for {name value} $values {
        if {[string first \$$name $text] < 0} {
            tapcal::fail "[tapcal::relative $file] has no placeholder \$$name"
        }
        set text [string map [list \$$name $value] $text]
    }
    if {[regexp {\$[A-Z]+} $text placeholder]} {
        tapcal::fail "[tapcal::relative $file]: $placeholder is not filled"
    }
    return $text
}

# Filled from the fit, with both parts or with the 1/f part alone. One ramp more than those
# that count runs ahead of them.
proc trnoise_values {parameters capacitance parts} {
    global trnoise_ramp trnoise_step trnoise_windows
    set white [dict get $parameters white]
    if {$parts eq "flicker"} {
        set white 0
    }
    return [dict create WHITE [format %.6g $white] FLICKER [format %.6g [dict get $parameters flicker]] \
        STEP $trnoise_step CAPACITANCE [format %.6g $capacitance] RAMP $trnoise_ramp \
        STOP [format %.6g [expr {($trnoise_windows + 1) * $trnoise_ramp}]]]
}

# The raw file of the transient with both parts (total) or the 1/f part alone (flicker). Both run
# side by side on the first call, and a failure is kept as for the bench.
proc trnoise_file {parts} {
    global trnoise_runs trnoise_band trnoise_step
    if {![info exists trnoise_runs]} {
        set code [catch {
            set bench [trnoise_bench]
            set fit [trnoise_fit [dict get $bench frequencies] [dict get $bench psd] {*}$trnoise_band]
            set parameters [trnoise_parameters $fit $trnoise_step]
            set capacitance [dict get $bench capacitance]
            set jobs {}
            foreach name {total flicker} {
                lappend jobs case_trnoise_$name [trnoise_deck [trnoise_values $parameters $capacitance $name]]
            }
            tapcal::ngspice::batch $jobs 2
        } message options]
        set trnoise_runs [list $code $message $options]
    }
    lassign $trnoise_runs code message options
    if {$code} {
        return -options $options $message
    }
    return [tapcal::path build runs case_trnoise_$parts trnoise.raw]
}

# Comparison

# End points (V) of the WINDOWS ramps that count, from the capacitor voltage at every T. The
# first ramp starts from trnoise's fixed zero sample, so it is left out.
proc trnoise_end_points {file windows ramp} {
    set where [tapcal::relative $file]
    set plots [tapcal::noise::read_raw $file]
    if {[llength $plots] != 1} {
        tapcal::fail "$where: [llength $plots] plots, and the deck writes 1"
    }
    set values [dict get [lindex $plots 0] values]
    foreach name {time v(ramp)} {
        if {![dict exists $values $name]} {
            tapcal::fail "$where: no $name"
        }
    }
    set times [dict get $values time]
    set voltages [dict get $values v(ramp)]
    if {[llength $times] != $windows + 2} {
        tapcal::fail "$where: [llength $times] points, and [expr {$windows + 1}] ramps need [expr {$windows + 2}]"
    }
    set index 0
    foreach time $times {
        if {abs($time - $index * $ramp) > 1e-6 * $ramp} {
            tapcal::fail "$where: point $index is at $time s, not at $index T"
        }
        incr index
    }

    set ends {}
    for {set k 2} {$k < [llength $voltages]} {incr k} {
        lappend ends [expr {[lindex $voltages $k] - [lindex $voltages $k-1]}]
    }
    return $ends
}

# Sample standard deviation
proc trnoise_spread {values} {
    set count [llength $values]
    if {$count < 2} {
        tapcal::fail "a spread needs at least 2 end points, and there are $count"
    }
    return [tapcal::check::deviation $values]
}

# Allan variance, half the mean square of the step from one end point to the next
proc trnoise_allan {values} {
    set count [llength $values]
    if {$count < 2} {
        tapcal::fail "an Allan variance needs at least 2 end points, and there are $count"
    }
    set sum 0.0
    for {set i 1} {$i < $count} {incr i} {
        set sum [expr {$sum + ([lindex $values $i] - [lindex $values $i-1]) ** 2}]
    }
    return [expr {$sum / (2.0 * ($count - 1))}]
}

# 1 when VALUE lies within TOLERANCE (relative) of REFERENCE, and otherwise both and their ratio
proc trnoise_agree {value reference tolerance} {
    foreach name {value reference tolerance} {
        set number [set $name]
        if {![tapcal::is_number $number] || $number <= 0} {
            tapcal::fail "$name '$number' is not a positive number"
        }
    }
    set ratio [expr {$value / $reference}]
    if {abs($ratio - 1.0) < $tolerance} {
        return 1
    }
    return [format "%.4g against %.4g, a ratio of %.4f, outside %.3g%%" $value $reference $ratio [expr {100.0 * $tolerance}]]
}

# Error code and message, or passes
proc trnoise_outcome {script} {
    if {[catch {uplevel 1 $script} message options]} {
        return "[dict get $options -errorcode]: $message"
    }
    return passes
}

# Fit and parameters against hand values

test trnoise-fit-1 {an exact S_w + K / f gives back S_w and K} {
    set frequencies {}
    for {set i 0} {$i <= 160} {incr i} {
        lappend frequencies [expr {10.0 * 10.0 ** ($i / 20.0)}]
    }
    set psd [lmap frequency $frequencies {expr {1.5e-25 + 2.4e-23 / $frequency}}]
    set fit [trnoise_fit $frequencies $psd {*}$trnoise_band]
    list [expr {abs([dict get $fit white] / 1.5e-25 - 1.0) < 1e-9}] [expr {abs([dict get $fit flicker] / 2.4e-23 - 1.0) < 1e-9}]
} {1 1}

test trnoise-fit-2 {too few points, a PSD that is not positive or not a number, and a rising PSD fail} {
    list [trnoise_outcome {trnoise_fit {10 1e6} {1e-24 1e-25} 10 300e3}] \
        [trnoise_outcome {trnoise_fit {10 100} {1e-24 1e-25} 10 300e3}] \
        [trnoise_outcome {trnoise_fit {10 100 1e3} {1e-24 0 1e-25} 10 300e3}] \
        [trnoise_outcome {trnoise_fit {10 100 1e3} {1e-24 abc 1e-25} 10 300e3}] \
        [trnoise_outcome {trnoise_fit {10 100 1e3} {1e-25 2e-25 3e-25} 10 300e3}]
} {{TAPCAL: the fit needs at least 2 PSD points from 10 to 300e3 Hz, and finds 1} passes {TAPCAL: PSD '0' at 100 Hz is not positive} {TAPCAL: PSD 'abc' at 100 Hz is not a number} {TAPCAL: the fit from 10 to 300e3 Hz gives S_w = 2.43e-25 and K = -1.436e-24, and both must be positive}}

# S_w = 1.5e-25 A^2/Hz at NT = 25 ns gives NA = sqrt(1.5e-25 / 5e-8) = 1.7321 nA, and
# K = 2.5e-23 A^2 gives NAMP = sqrt(pi 2.5e-23) = 8.8623 pA at any NT
test trnoise-parameters-1 {NA and NAMP against hand values} {
    set fit [dict create white 1.5e-25 flicker 2.5e-23]
    set parameters [trnoise_parameters $fit 25e-9]
    list [format %.5g [dict get $parameters white]] [format %.5g [dict get $parameters flicker]] \
        [format %.5g [dict get [trnoise_parameters $fit 100e-9] flicker]]
} {1.7321e-09 8.8623e-12 8.8623e-12}

# S_w = 1.5e-25 A^2/Hz into 2 pF gives sqrt(S_w T / 2) / C = 173.21 uV, and 0.9922 of its
# variance at NT = T / 64 gives 172.53 uV
test trnoise-parameters-2 {the expected spread takes NT / (2 T) of the white variance away} {
    set figures [trnoise_fit_figures [dict create white 1.5e-25 flicker 1e-40] {10 1e9} 1.6e-6 2e-12]
    list [format %.4g [dict get $figures white]] [format %.4g [trnoise_expected $figures 1.6e-6 25e-9]]
} {0.0001732 0.0001725}

# Deck

test trnoise-deck-1 {every placeholder is filled, and a missing or unknown one fails} {
    set values [dict create WHITE 1.7e-09 FLICKER 8.6e-12 STEP 2.5e-08 CAPACITANCE 2e-12 RAMP 1.6e-06 STOP 0.0064016]
    set deck [trnoise_deck $values]
    list [regexp -line {^Inoise 0 ramp dc 0 trnoise\(1.7e-09 2.5e-08 1 8.6e-12\)$} $deck] \
        [regexp -line {^tran 1.6e-06 0.0064016 0 2.5e-08 uic$} $deck] [regexp {\$[A-Z]} $deck] \
        [trnoise_outcome {trnoise_deck [dict remove $values STOP]}] \
        [trnoise_outcome {trnoise_deck [dict merge $values {NOISE 1}]}]
} {1 1 0 {TAPCAL: tests/cases/noise_trnoise.sp: $STOP is not filled} {TAPCAL: tests/cases/noise_trnoise.sp has no placeholder $NOISE}}

# Statistics against hand values

test trnoise-spread-1 {spread and Allan variance of four values, and one value fails both} {
    list [format %.6g [trnoise_spread {1 2 3 4}]] [trnoise_allan {1 2 3 4}] [trnoise_allan {1 3 2 4}] \
        [trnoise_outcome {trnoise_spread {1}}] [trnoise_outcome {trnoise_allan {1}}]
} {1.29099 0.5 1.5 {TAPCAL: a spread needs at least 2 end points, and there are 1} {TAPCAL: an Allan variance needs at least 2 end points, and there are 1}}

test trnoise-agree-1 {agreement inside and outside the tolerance, and a reference that is not positive} {
    list [trnoise_agree 0.95 1.0 0.15] [trnoise_agree 0.8 1.0 0.15] [trnoise_outcome {trnoise_agree 1.0 0 0.15}] \
        [trnoise_outcome {trnoise_agree 1.0 nan 0.15}]
} {1 {0.8 against 1, a ratio of 0.8000, outside 15%} {TAPCAL: reference '0' is not a positive number} {TAPCAL: reference 'nan' is not a positive number}}

# The bench and the transient

test trnoise-bench-1 {the fit follows the .noise PSD within 5% from 10 Hz to 300 kHz} {
    set bench [trnoise_bench]
    set fit [trnoise_fit [dict get $bench frequencies] [dict get $bench psd] {*}$trnoise_band]
    expr {[trnoise_miss $fit [dict get $bench frequencies] [dict get $bench psd] {*}$trnoise_band] < 0.05}
} 1

test trnoise-transient-1 {both runs hold the ramps that count, each at its T} {
    lmap parts {total flicker} {
        llength [trnoise_end_points [trnoise_file $parts] $trnoise_windows $trnoise_ramp]
    }
} {4000 4000}

test trnoise-transient-2 {the transient spread agrees with the weighted integral of the .noise PSD within 15%} {
    set ends [trnoise_end_points [trnoise_file total] $trnoise_windows $trnoise_ramp]
    trnoise_agree [trnoise_spread $ends] [dict get [trnoise_bench] current] 0.15
} 1

# ngspice draws new trnoise samples on every run, whatever the seed, so the tolerance is 6
# standard deviations of the spread, 6 / sqrt(2 (N - 1)) = 6.7%, which a run fails by chance
# about once in 5e8. The 1/f part, 0.5% of the variance, adds next to nothing to the scatter.
# In 21 runs the ratio scattered by 1.3% around 1.000.
test trnoise-transient-3 {the transient spread agrees with the weighted integral of the fit within 6 sigma} {
    set bench [trnoise_bench]
    set fit [trnoise_fit [dict get $bench frequencies] [dict get $bench psd] {*}$trnoise_band]
    set figures [trnoise_fit_figures $fit [dict get $bench frequencies] $trnoise_ramp [dict get $bench capacitance]]
    set ends [trnoise_end_points [trnoise_file total] $trnoise_windows $trnoise_ramp]
    set spread [trnoise_spread $ends]
    set expected [trnoise_expected $figures $trnoise_ramp $trnoise_step]

    # this run's draw, for the datasheet
    puts [format "trnoise at tt: S_w %.4g A^2/Hz, K %.4g A^2, spread %.4f mV, .noise %.4f mV, fit %.4f mV" \
        [dict get $fit white] [dict get $fit flicker] [expr {$spread * 1e3}] \
        [expr {[dict get $bench current] * 1e3}] [expr {$expected * 1e3}]]
    trnoise_agree $spread $expected [expr {6.0 / sqrt(2.0 * ([llength $ends] - 1))}]
} 1

# 1/f noise is 0.5% of the variance of the total, too little for that run to check K. The Allan
# variance of 1/f noise is 2 ln 2 K (T / C)^2 at any T and any record length, so the 1/f part
# alone checks K. In 21 runs its ratio to that came to 0.985 with a scatter of 2.7%, and a
# factor of 2 in K is far outside 15%.
test trnoise-transient-4 {the Allan variance of the 1/f part alone agrees with 2 ln 2 K (T / C)^2 within 15%} {
    set bench [trnoise_bench]
    set fit [trnoise_fit [dict get $bench frequencies] [dict get $bench psd] {*}$trnoise_band]
    set hand [expr {2.0 * log(2.0) * [dict get $fit flicker] * ($trnoise_ramp / [dict get $bench capacitance]) ** 2}]
    set ends [trnoise_end_points [trnoise_file flicker] $trnoise_windows $trnoise_ramp]
    trnoise_agree [trnoise_allan $ends] $hand 0.15
} 1

# Missing and garbled output

# LINES with the line of INDEX (counted from 0) replaced
proc trnoise_edit {lines index line} {
    return [join [lreplace $lines $index $index $line] \n]\n
}

# Garbled copies of the total run's raw file, made once under build/tests/trnoise. Point k starts
# on line 12 + 3 k, with its time, and its voltage is on the next line.
proc trnoise_garbled {name} {
    global trnoise_edited trnoise_windows trnoise_ramp
    set folder [tapcal::path build tests trnoise]
    if {![info exists trnoise_edited]} {
        set text [tapcal::read_file [trnoise_file total]]
        set lines [lrange [split $text \n] 0 end-1]
        set points [expr {$trnoise_windows + 2}]
        if {[llength $lines] != 11 + 3 * $points || [lindex $lines 6] ne "No. Points: $points"
                || ![string match "\t1\tv(ramp)\t*" [lindex $lines 9]]} {
            error "trnoise.raw is not the plot of time and v(ramp) at $points points that the edits expect"
        }
        set short [lrange [lreplace $lines 6 6 "No. Points: 1001"] 0 [expr {10 + 3 * 1001}]]
        set edits [dict create \
            trnoise_empty {} \
            trnoise_short [join $short \n]\n \
            trnoise_nan [trnoise_edit $lines [expr {12 + 3 * 5}] \tnan] \
            trnoise_cut [join [lrange $lines 0 [expr {11 + 3 * 100}]] \n]\n[string range [lindex $lines [expr {12 + 3 * 100}]] 0 8] \
            trnoise_variable [trnoise_edit $lines 9 "\t1\tv(other)\tvoltage"] \
            trnoise_grid [trnoise_edit $lines [expr {11 + 3 * 7}] [format " 7\t%.15e" [expr {7.001 * $trnoise_ramp}]]] \
            trnoise_twice $text$text]
        file delete -force $folder
        dict for {edit content} $edits {
            tapcal::write_file [file join $folder $edit.raw] $content
        }
        set trnoise_edited 1
    }
    return [file join $folder $name.raw]
}

test trnoise-garbled-1 {a missing or empty raw file fails the comparison} {
    lmap name {trnoise_missing trnoise_empty} {
        trnoise_outcome {trnoise_spread [trnoise_end_points [trnoise_garbled $name] $trnoise_windows $trnoise_ramp]}
    }
} {{TAPCAL: build/tests/trnoise/trnoise_missing.raw: no such file} {TAPCAL: build/tests/trnoise/trnoise_empty.raw: no plot}}

test trnoise-garbled-2 {a cut file, a value that is not a number and a short run fail, naming the file} {
    lmap name {trnoise_cut trnoise_nan trnoise_short} {
        trnoise_outcome {trnoise_spread [trnoise_end_points [trnoise_garbled $name] $trnoise_windows $trnoise_ramp]}
    }
} {{TAPCAL: build/tests/trnoise/trnoise_cut.raw:313: the last line has no end, so the file is truncated} {TAPCAL: build/tests/trnoise/trnoise_nan.raw:28: 'nan' is not a real number} {TAPCAL: build/tests/trnoise/trnoise_short.raw: 1001 points, and 4001 ramps need 4002}}

test trnoise-garbled-3 {another vector, a point off the grid of T and a file written twice fail} {
    lmap name {trnoise_variable trnoise_grid trnoise_twice} {
        trnoise_outcome {trnoise_spread [trnoise_end_points [trnoise_garbled $name] $trnoise_windows $trnoise_ramp]}
    }
} {{TAPCAL: build/tests/trnoise/trnoise_variable.raw: no v(ramp)} {TAPCAL: build/tests/trnoise/trnoise_grid.raw: point 7 is at 1.12016e-5 s, not at 7 T} {TAPCAL: build/tests/trnoise/trnoise_twice.raw: 2 plots, and the deck writes 1}}

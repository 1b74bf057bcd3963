# Transient noise of the shared current against the weighted integral of its .noise spectrum

# T, the sample step TS = T / 64 of every trrandom source, the ramps that count and the seed.
# 4000 ramps give the spread of the end points a relative standard deviation of
# 1 / sqrt(2 (N - 1)) = 1.1%.
set trnoise_ramp 1.6e-6
set trnoise_step 25e-9
set trnoise_windows 4000
set trnoise_seed 7

# Corners of the 1/f part, one a decade. The deck names each filter by the exponent.
set trnoise_corners {1e3 1e4 1e5 1e6 1e7}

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

# Fit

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

# Sources

# trrandom holds each sample for TS, and the sample on (n TS, (n + 1) TS] is drawn at n TS.
# Samples of rms s held for TS have the one-sided PSD 2 s^2 TS sinc^2(pi f TS), so the white
# part takes s = sqrt(S_w / (2 TS)).
#
# The 1/f part is a sum of Lorentzians A_k / (1 + (f / f_k)^2), each a held white source of
# A_k = w K / f_k through a low-pass of tau_k = 1 / (2 pi f_k). With the corners spread evenly
# in ln f at a spacing of ln 10, the sum tends to the integral of w K / (f ln 10) / (1 + u^2)
# over u from 0 to infinity, which is w K pi / (2 f ln 10), so w = 2 ln 10 / pi = 1.4659.
# One corner a decade leaves a ripple of 2 sech(pi^2 / ln 10) = 5.5%, and with the roll-off
# at both ends the sum follows K / f within 6.1% from 5 kHz to 2 MHz. 99.5% of the Allan
# variance of 1/f noise at T comes from 10 kHz to 2 MHz. Under 1 kHz the sum is flat, which
# takes about 0.2% of the variance from the spread, where 1/f is only 0.5% of it.
proc trnoise_weight {} {
    return [expr {2.0 * log(10.0) / acos(-1.0)}]
}

# rms of each source (A) and the time constant of each filter for the fit at the step TS
proc trnoise_parameters {fit step corners} {
    set pi [expr {acos(-1.0)}]
    set decades {}
    foreach corner $corners {
        set density [expr {[trnoise_weight] * [dict get $fit flicker] / $corner}]
        lappend decades [dict create corner $corner amplitude [expr {sqrt($density / (2.0 * $step))}] \
            tau [expr {1.0 / (2.0 * $pi * $corner)}]]
    }
    return [dict create white [expr {sqrt([dict get $fit white] / (2.0 * $step))}] decades $decades]
}

# One-sided PSD (A^2/Hz) of the 1/f part as built, at FREQUENCY
proc trnoise_flicker_psd {parameters step frequency} {
    set phase [expr {acos(-1.0) * $frequency * $step}]
    set hold [expr {(sin($phase) / $phase) ** 2}]
    set sum 0.0
    foreach decade [dict get $parameters decades] {
        set amplitude [dict get $decade amplitude]
        set corner [dict get $decade corner]
        set sum [expr {$sum + 2.0 * $amplitude ** 2 * $step * $hold / (1.0 + ($frequency / $corner) ** 2)}]
    }
    return $sum
}

# End-point statistics of the sources as built

# The sources are held over TS and the filters are linear, so the statistics follow exactly
# from the samples. With a = exp(-TS / tau) and c = tau (1 - a), a filter's current moves as
# y_(n+1) = a y_n + (1 - a) x_n, and step n adds the charge (TS - c) x_n + c y_n. The white
# source is the case tau = 0. This returns the variance of a ramp's charge, the covariance of
# neighbouring ramps, and the factor a^(T / TS) for each further ramp.
proc trnoise_source {amplitude tau step ramp} {
    set steps [expr {round($ramp / $step)}]
    if {abs($steps * $step / $ramp - 1.0) > 1e-9} {
        tapcal::fail "T = $ramp s is not a whole number of steps of $step s"
    }
    set variance [expr {double($amplitude) ** 2}]
    if {$tau == 0} {
        return [list [expr {$steps * $variance * $step ** 2}] 0.0 0.0]
    }

    set a [expr {exp(-$step / $tau)}]
    set c [expr {$tau * (1.0 - $a)}]
    set own [expr {$steps * $variance * (($step - $c) ** 2 + $c ** 2 * (1.0 - $a) / (1.0 + $a))}]
    set next [expr {$variance * $c * (1.0 - $a) * ($step - $c + $c * $a / (1.0 + $a))}]
    set held 0.0
    for {set lag 0} {$lag < $steps} {incr lag} {
        if {$lag > 0} {
            set own [expr {$own + 2.0 * ($steps - $lag) * $next * $a ** ($lag - 1)}]
        }
        set held [expr {$held + $a ** $lag}]
    }
    return [list $own [expr {$next * $held ** 2}] [expr {$a ** $steps}]]
}

proc trnoise_sources {parameters step ramp} {
    set sources [list [trnoise_source [dict get $parameters white] 0 $step $ramp]]
    foreach decade [dict get $parameters decades] {
        lappend sources [trnoise_source [dict get $decade amplitude] [dict get $decade tau] $step $ramp]
    }
    return $sources
}

# Covariance (A^2 s^2) of the charges of two ramps LAG apart
proc trnoise_covariance {sources lag} {
    set sum 0.0
    foreach source $sources {
        lassign $source own next factor
        if {$lag == 0} {
            set sum [expr {$sum + $own}]
        } else {
            set sum [expr {$sum + $next * $factor ** ($lag - 1)}]
        }
    }
    return $sum
}

# Allan variance (V^2) of the end points
proc trnoise_model_allan {sources capacitance} {
    return [expr {([trnoise_covariance $sources 0] - [trnoise_covariance $sources 1]) / $capacitance ** 2}]
}

# Relative standard deviation of the Allan variance of COUNT end points. The n = COUNT - 1
# steps d between end points are Gaussian with the covariance g(l) = 2 r(l) - r(l - 1) - r(l + 1),
# so the mean of d^2 / 2 has the variance of the sum over |l| < n of (n - |l|) g(l)^2 / (2 n^2).
proc trnoise_allan_scatter {sources count} {
    set steps [expr {$count - 1}]
    set covariances {}
    for {set lag 0} {$lag <= $steps} {incr lag} {
        lappend covariances [trnoise_covariance $sources $lag]
    }
    set sum 0.0
    for {set lag 0} {$lag < $steps} {incr lag} {
        set previous [lindex $covariances [expr {abs($lag - 1)}]]
        set step [expr {2.0 * [lindex $covariances $lag] - $previous - [lindex $covariances $lag+1]}]
        if {$lag == 0} {
            set zero $step
            set sum [expr {$sum + $steps * $step ** 2}]
        } else {
            set sum [expr {$sum + 2.0 * ($steps - $lag) * $step ** 2}]
        }
    }
    return [expr {sqrt($sum / (2.0 * $steps ** 2)) / ($zero / 2.0)}]
}

# Weighted integral (V) of the fit over the bench's frequencies, each part on its own
proc trnoise_fit_figures {fit frequencies ramp capacitance} {
    set white [lmap frequency $frequencies {dict get $fit white}]
    set flicker [lmap frequency $frequencies {expr {[dict get $fit flicker] / $frequency}}]
    return [dict create white [tapcal::noise::endpoint $frequencies $white $ramp $capacitance] \
        flicker [tapcal::noise::endpoint $frequencies $flicker $ramp $capacitance]]
}

# Deck and runs

# The test deck with its placeholders filled from a dict of names and values, such as STEP 25e-9
proc trnoise_deck {values} {
    set file [tapcal::path tests cases noise_transient.sp]
    set text [tapcal::read_file $file]
    dict for {name value} $values {
        if {[string first \$$name $text] < 0} {
            tapcal::fail "[tapcal::relative $file] has no placeholder \$$name"
        }
        set text [string map [list \$$name $value] $text]
    }
    if {[regexp {\$[A-Z]+[0-9]*} $text placeholder]} {
        tapcal::fail "[tapcal::relative $file]: $placeholder is not filled"
    }
    return $text
}

# Filled from the parameters. One ramp more than those that count runs ahead of them.
proc trnoise_values {parameters capacitance} {
    global trnoise_ramp trnoise_step trnoise_windows trnoise_seed
    set values [dict create WHITE [format %.6g [dict get $parameters white]] STEP $trnoise_step \
        CAPACITANCE [format %.6g $capacitance] RAMP $trnoise_ramp \
        STOP [format %.6g [expr {($trnoise_windows + 1) * $trnoise_ramp}]] SEED $trnoise_seed]
    foreach decade [dict get $parameters decades] {
        set exponent [expr {log10([dict get $decade corner])}]
        if {abs($exponent - round($exponent)) > 1e-9} {
            tapcal::fail "the corner [dict get $decade corner] Hz is not a power of ten"
        }
        set exponent [expr {round($exponent)}]
        dict set values DECADE$exponent [format %.6g [dict get $decade amplitude]]
        dict set values TAU$exponent [format %.6g [dict get $decade tau]]
    }
    return $values
}

# The raw file of the transient (total) or of the same deck run again (repeat). Both run side
# by side on the first call, and a failure is kept as for the bench.
proc trnoise_file {run} {
    global trnoise_runs trnoise_band trnoise_step trnoise_corners
    if {![info exists trnoise_runs]} {
        set code [catch {
            set bench [trnoise_bench]
            set fit [trnoise_fit [dict get $bench frequencies] [dict get $bench psd] {*}$trnoise_band]
            set parameters [trnoise_parameters $fit $trnoise_step $trnoise_corners]
            set capacitance [dict get $bench capacitance]
            set deck [trnoise_deck [trnoise_values $parameters $capacitance]]
            tapcal::ngspice::batch [list case_trnoise_total $deck case_trnoise_repeat $deck] 2
        } message options]
        set trnoise_runs [list $code $message $options]
    }
    lassign $trnoise_runs code message options
    if {$code} {
        return -options $options $message
    }
    return [tapcal::path build runs case_trnoise_$run transient.raw]
}

# Comparison

# End points (V) of the WINDOWS ramps that count, from the voltage of NODE at every T, ramp for
# both parts or flicker for the 1/f part alone. The first ramp starts with the sources and
# filters at rest, so it is left out. The slowest filter (1 kHz) settles within the first 3% of
# the run, which moves the Allan variance by 0.005%.
proc trnoise_end_points {file node windows ramp} {
    set where [tapcal::relative $file]
    set plots [tapcal::noise::read_raw $file]
    if {[llength $plots] != 1} {
        tapcal::fail "$where: [llength $plots] plots, and the deck writes 1"
    }
    set values [dict get [lindex $plots 0] values]
    foreach name [list time v($node)] {
        if {![dict exists $values $name]} {
            tapcal::fail "$where: no $name"
        }
    }
    set times [dict get $values time]
    set voltages [dict get $values v($node)]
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

# End points of NODE in RUN, read once
proc trnoise_ends {run node} {
    global trnoise_read trnoise_windows trnoise_ramp
    if {![info exists trnoise_read($run,$node)]} {
        set trnoise_read($run,$node) [trnoise_end_points [trnoise_file $run] $node $trnoise_windows $trnoise_ramp]
    }
    return $trnoise_read($run,$node)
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

# Fit, sources and statistics against hand values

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

# S_w = 1.5e-25 A^2/Hz at TS = 25 ns gives s = sqrt(1.5e-25 / 5e-8) = 1.7321 nA. K = 2.5e-23 A^2
# gives A_k = 1.4659 K / f_k = 3.6647e-26 A^2/Hz at 1 kHz, so s = sqrt(A_k / (2 TS)) = 856.12 pA
# there and sqrt(10) less a decade up, with tau = 1 / (2 pi 1 kHz) = 159.15 us.
test trnoise-parameters-1 {the rms of each source and the filters' time constants against hand values} {
    set parameters [trnoise_parameters [dict create white 1.5e-25 flicker 2.5e-23] 25e-9 $trnoise_corners]
    list [format %.5g [trnoise_weight]] [format %.5g [dict get $parameters white]] \
        [lmap decade [dict get $parameters decades] {format %.5g [dict get $decade amplitude]}] \
        [lmap decade [dict get $parameters decades] {format %.5g [dict get $decade tau]}]
} {1.4659 1.7321e-09 {8.5612e-10 2.7073e-10 8.5612e-11 2.7073e-11 8.5612e-12} {0.00015915 1.5915e-05 1.5915e-06 1.5915e-07 1.5915e-08}}

# f PSD / K of the built 1/f part, its ripple peaking on the corners and dipping between them.
# The hold's sinc^2 takes 0.8% at 2 MHz.
test trnoise-parameters-2 {the 1/f part follows K / f within 6.1% from 5 kHz to 2 MHz} {
    set parameters [trnoise_parameters [dict create white 1.5e-25 flicker 2.5e-23] 25e-9 $trnoise_corners]
    set ratios [lmap frequency {5e3 1e4 3e4 1e5 3e5 1e6 2e6} {
        format %.3f [expr {[trnoise_flicker_psd $parameters 25e-9 $frequency] * $frequency / 2.5e-23}]
    }]
    set worst 0.0
    for {set i 0} {$i <= 1000} {incr i} {
        set frequency [expr {5e3 * 400.0 ** ($i / 1000.0)}]
        set ratio [expr {[trnoise_flicker_psd $parameters 25e-9 $frequency] * $frequency / 2.5e-23}]
        set worst [expr {max($worst, abs($ratio - 1.0))}]
    }
    list $ratios [format %.3f $worst]
} {{0.949 1.039 0.940 1.052 0.941 1.037 0.942} 0.060}

# A ramp holds exactly T / TS samples, so the white part's end points are independent with
# the variance s^2 TS T / C^2 = S_w T / (2 C^2), which is 173.21 uV for S_w = 1.5e-25 A^2/Hz into
# 2 pF, as the weighted integral. Their steps d then have g(1) = -g(0) / 2, and the Allan variance
# of 4000 end points scatters by sqrt(3 n - 1) / n = 2.739% with n = 3999.
test trnoise-model-1 {the white part's spread, Allan variance and scatter against hand values} {
    set parameters [trnoise_parameters [dict create white 1.5e-25 flicker 2.5e-23] 25e-9 {}]
    set sources [trnoise_sources $parameters 25e-9 1.6e-6]
    set figures [trnoise_fit_figures [dict create white 1.5e-25 flicker 1e-40] {10 1e9} 1.6e-6 2e-12]
    list [format %.4g [expr {sqrt([trnoise_covariance $sources 0]) / 2e-12}]] [format %.4g [dict get $figures white]] \
        [format %.4g [expr {sqrt([trnoise_model_allan $sources 2e-12])}]] [format %.4g [trnoise_allan_scatter $sources 4000]] \
        [trnoise_outcome {trnoise_sources $parameters 24e-9 1.6e-6}]
} {0.0001732 0.0001732 0.0001732 0.02739 {TAPCAL: T = 1.6e-6 s is not a whole number of steps of 24e-9 s}}

# A Lorentzian of corner f_k has the variance s_y^2 = A_k f_k pi / 2 = ln 10 K and the
# correlation exp(-|t| / tau). Over T = x tau its Allan variance is
# s_y^2 tau^2 (2 (x - 1 + exp(-x)) - (1 - exp(-x))^2) / C^2, for the 100 kHz decade with
# K = 2.5e-23 A^2 into 2 pF (x = 1.00531) 1.241e-11 V^2, which the held source meets within 0.01%.
# 2 ln 2 K (T / C)^2 is 2.2181e-11 V^2, and the sum of all five decades falls 1.3% short of it,
# 0.8% from the ripple and most of the rest from the roll-off above 2 MHz. The steps between its end points are nearly independent, and
# the Allan variance of 4000 end points scatters by 2.38%.
test trnoise-model-2 {the 1/f part's Allan variance and scatter against hand values} {
    set fit [dict create white 1.5e-25 flicker 2.5e-23]
    set decade [lindex [dict get [trnoise_parameters $fit 25e-9 {1e5}] decades] 0]
    set single [trnoise_source [dict get $decade amplitude] [dict get $decade tau] 25e-9 1.6e-6]
    set parameters [dict replace [trnoise_parameters $fit 25e-9 $trnoise_corners] white 0]
    set sources [trnoise_sources $parameters 25e-9 1.6e-6]
    set hand [expr {2.0 * log(2.0) * 2.5e-23 * (1.6e-6 / 2e-12) ** 2}]
    list [format %.4g [trnoise_model_allan [list $single] 2e-12]] [format %.5g $hand] \
        [format %.4f [expr {[trnoise_model_allan $sources 2e-12] / $hand}]] [format %.3g [trnoise_allan_scatter $sources 4000]]
} {1.241e-11 2.2181e-11 0.9873 0.0238}

test trnoise-spread-1 {spread and Allan variance of four values, and one value fails both} {
    list [format %.6g [trnoise_spread {1 2 3 4}]] [trnoise_allan {1 2 3 4}] [trnoise_allan {1 3 2 4}] \
        [trnoise_outcome {trnoise_spread {1}}] [trnoise_outcome {trnoise_allan {1}}]
} {1.29099 0.5 1.5 {TAPCAL: a spread needs at least 2 end points, and there are 1} {TAPCAL: an Allan variance needs at least 2 end points, and there are 1}}

test trnoise-agree-1 {agreement inside and outside the tolerance, and a reference that is not positive} {
    list [trnoise_agree 0.95 1.0 0.15] [trnoise_agree 0.8 1.0 0.15] [trnoise_outcome {trnoise_agree 1.0 0 0.15}] \
        [trnoise_outcome {trnoise_agree 1.0 nan 0.15}]
} {1 {0.8 against 1, a ratio of 0.8000, outside 15%} {TAPCAL: reference '0' is not a positive number} {TAPCAL: reference 'nan' is not a positive number}}

# Deck

# Every decade's source and filter, from the hand values of trnoise-parameters-1
test trnoise-deck-1 {every source, filter and placeholder is filled, and a missing or unknown one and a corner off the decades fail} {
    set parameters [trnoise_parameters [dict create white 1.5e-25 flicker 2.5e-23] 25e-9 $trnoise_corners]
    set values [trnoise_values $parameters 2e-12]
    set deck [trnoise_deck $values]
    set sources [regexp -all -inline -line {^I(\S+) 0 (\S+) dc 0 trrandom\(2 25e-9 0 (\S+)\)$} $deck]
    set filters [regexp -all -inline -line {^Cdecade([0-9]) decade\1 0 (\S+)$} $deck]
    set copies [regexp -all -inline -line {^G(decade|flicker)([0-9]) 0 (ramp|flicker) decade\2 0 1$} $deck]
    list [lmap {- name node amplitude} $sources {list $name $node $amplitude}] \
        [lmap {- decade tau} $filters {list $decade $tau}] [expr {[llength $copies] / 4}] \
        [regexp -line {^Cramp ramp 0 2e-12$} $deck] [regexp -line {^Cflicker flicker 0 2e-12$} $deck] \
        [regexp -line {^\.option seed=7$} $deck] [regexp -line {^tran 1.6e-6 0.0064016 0 25e-9 uic$} $deck] \
        [regexp {\$[A-Z]} $deck] \
        [trnoise_outcome {trnoise_deck [dict remove $values TAU6]}] \
        [trnoise_outcome {trnoise_deck [dict merge $values {NOISE 1}]}] \
        [trnoise_outcome {trnoise_deck [trnoise_values [trnoise_parameters [dict create white 1.5e-25 flicker 2.5e-23] 25e-9 {1e3 1e8}] 2e-12]}] \
        [trnoise_outcome {trnoise_values [trnoise_parameters [dict create white 1.5e-25 flicker 2.5e-23] 25e-9 {3e3}] 2e-12}]
} {{{white ramp 1.73205e-09} {decade3 decade3 8.56117e-10} {decade4 decade4 2.70728e-10} {decade5 decade5 8.56117e-11} {decade6 decade6 2.70728e-11} {decade7 decade7 8.56117e-12}} {{3 0.000159155} {4 1.59155e-05} {5 1.59155e-06} {6 1.59155e-07} {7 1.59155e-08}} 10 1 1 1 1 0 {TAPCAL: tests/cases/noise_transient.sp: $TAU6 is not filled} {TAPCAL: tests/cases/noise_transient.sp has no placeholder $NOISE} {TAPCAL: tests/cases/noise_transient.sp has no placeholder $DECADE8} {TAPCAL: the corner 3e3 Hz is not a power of ten}}

# The bench and the transient

test trnoise-bench-1 {the fit follows the .noise PSD within 5% from 10 Hz to 300 kHz} {
    set bench [trnoise_bench]
    set fit [trnoise_fit [dict get $bench frequencies] [dict get $bench psd] {*}$trnoise_band]
    expr {[trnoise_miss $fit [dict get $bench frequencies] [dict get $bench psd] {*}$trnoise_band] < 0.05}
} 1

test trnoise-transient-1 {both runs hold the ramps that count on both capacitors, each at its T} {
    lmap run {total repeat} {
        lmap node {ramp flicker} {
            llength [trnoise_ends $run $node]
        }
    }
} {{4000 4000} {4000 4000}}

# The seed fixes every draw, so a second run of the deck must agree to the last digit
test trnoise-repeat-1 {two runs of the deck with the same seed give the same end points} {
    lmap node {ramp flicker} {
        set first [trnoise_ends total $node]
        set second [trnoise_ends repeat $node]
        set differ 0
        foreach one $first other $second {
            if {$one != $other} {
                incr differ
            }
        }
        list [llength $second] $differ
    }
} {{4000 0} {4000 0}}

test trnoise-transient-2 {the transient spread agrees with the weighted integral of the .noise PSD within 15%} {
    set ends [trnoise_ends total ramp]
    trnoise_agree [trnoise_spread $ends] [dict get [trnoise_bench] current] 0.15
} 1

# The white part's end points are independent and carry 99.5% of the variance, so the spread
# of N of them has the relative standard deviation 1 / sqrt(2 (N - 1)) = 1.12%. The seed fixes
# the draw, and 4 sigma (4.5%) passes all but 1 in 16,000 seeds while it still catches 9% in
# the variance. The flat 1/f part under 1 kHz moves the expectation by 0.1%.
test trnoise-transient-3 {the transient spread agrees with the weighted integral of the fit within 4 sigma} {
    set bench [trnoise_bench]
    set fit [trnoise_fit [dict get $bench frequencies] [dict get $bench psd] {*}$trnoise_band]
    set capacitance [dict get $bench capacitance]
    set figures [trnoise_fit_figures $fit [dict get $bench frequencies] $trnoise_ramp $capacitance]
    set expected [expr {hypot([dict get $figures white], [dict get $figures flicker])}]
    set ends [trnoise_ends total ramp]
    set spread [trnoise_spread $ends]

    # the figures for the datasheet
    set parameters [dict replace [trnoise_parameters $fit $trnoise_step $trnoise_corners] white 0]
    set built [trnoise_model_allan [trnoise_sources $parameters $trnoise_step $trnoise_ramp] $capacitance]
    set allan [trnoise_allan [trnoise_ends total flicker]]
    puts [format "trnoise at tt, seed %d: S_w %.4g A^2/Hz, K %.4g A^2, spread %.4f mV, .noise %.4f mV, fit %.4f mV, 1/f Allan deviation %.3f uV, Lorentzian sum %.3f uV" \
        $trnoise_seed [dict get $fit white] [dict get $fit flicker] [expr {$spread * 1e3}] \
        [expr {[dict get $bench current] * 1e3}] [expr {$expected * 1e3}] [expr {sqrt($allan) * 1e6}] [expr {sqrt($built) * 1e6}]]
    trnoise_agree $spread $expected [expr {4.0 / sqrt(2.0 * ([llength $ends] - 1))}]
} 1

# 1/f noise is 0.5% of the variance of the total, too little for the ramp node to check K. The
# Allan variance of the 1/f part alone (the flicker capacitor) is held to that of the
# Lorentzian sum as built, which trnoise-model-2 ties to 2 ln 2 K (T / C)^2. Its scatter comes
# from the same model (2.4% at 4000 end points), and 4 sigma takes the same 1 in 16,000.
test trnoise-transient-4 {the Allan variance of the 1/f part alone agrees with that of the Lorentzian sum within 4 sigma} {
    set bench [trnoise_bench]
    set fit [trnoise_fit [dict get $bench frequencies] [dict get $bench psd] {*}$trnoise_band]
    set parameters [dict replace [trnoise_parameters $fit $trnoise_step $trnoise_corners] white 0]
    set sources [trnoise_sources $parameters $trnoise_step $trnoise_ramp]
    set ends [trnoise_ends total flicker]
    trnoise_agree [trnoise_allan $ends] [trnoise_model_allan $sources [dict get $bench capacitance]] \
        [expr {4.0 * [trnoise_allan_scatter $sources [llength $ends]]}]
} 1

# Missing and garbled output

# LINES with the line of INDEX (counted from 0) replaced
proc trnoise_edit {lines index line} {
    return [join [lreplace $lines $index $index $line] \n]\n
}

# Garbled copies of the total run's raw file, made once under build/tests/trnoise. Point k starts
# on line 13 + 4 k, with its time, and v(ramp) and v(flicker) are on the next two lines.
proc trnoise_garbled {name} {
    global trnoise_edited trnoise_windows trnoise_ramp
    set folder [tapcal::path build tests trnoise]
    if {![info exists trnoise_edited]} {
        set text [tapcal::read_file [trnoise_file total]]
        set lines [lrange [split $text \n] 0 end-1]
        set points [expr {$trnoise_windows + 2}]
        if {[llength $lines] != 12 + 4 * $points || [lindex $lines 6] ne "No. Points: $points"
                || ![string match "\t1\tv(ramp)\t*" [lindex $lines 9]] || ![string match "\t2\tv(flicker)\t*" [lindex $lines 10]]} {
            error "transient.raw is not the plot of time, v(ramp) and v(flicker) at $points points that the edits expect"
        }
        set short [lrange [lreplace $lines 6 6 "No. Points: 1001"] 0 [expr {11 + 4 * 1001}]]
        set edits [dict create \
            trnoise_empty {} \
            trnoise_short [join $short \n]\n \
            trnoise_nan [trnoise_edit $lines [expr {13 + 4 * 5}] \tnan] \
            trnoise_cut [join [lrange $lines 0 [expr {12 + 4 * 100}]] \n]\n[string range [lindex $lines [expr {13 + 4 * 100}]] 0 8] \
            trnoise_variable [trnoise_edit $lines 9 "\t1\tv(other)\tvoltage"] \
            trnoise_grid [trnoise_edit $lines [expr {12 + 4 * 7}] [format " 7\t%.15e" [expr {7.001 * $trnoise_ramp}]]] \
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
        trnoise_outcome {trnoise_spread [trnoise_end_points [trnoise_garbled $name] ramp $trnoise_windows $trnoise_ramp]}
    }
} {{TAPCAL: build/tests/trnoise/trnoise_missing.raw: no such file} {TAPCAL: build/tests/trnoise/trnoise_empty.raw: no plot}}

test trnoise-garbled-2 {a cut file, a value that is not a number and a short run fail, naming the file} {
    lmap name {trnoise_cut trnoise_nan trnoise_short} {
        trnoise_outcome {trnoise_spread [trnoise_end_points [trnoise_garbled $name] ramp $trnoise_windows $trnoise_ramp]}
    }
} {{TAPCAL: build/tests/trnoise/trnoise_cut.raw:414: the last line has no end, so the file is truncated} {TAPCAL: build/tests/trnoise/trnoise_nan.raw:34: 'nan' is not a real number} {TAPCAL: build/tests/trnoise/trnoise_short.raw: 1001 points, and 4001 ramps need 4002}}

test trnoise-garbled-3 {another vector, a point off the grid of T and a file written twice fail} {
    lmap name {trnoise_variable trnoise_grid trnoise_twice} {
        trnoise_outcome {trnoise_spread [trnoise_end_points [trnoise_garbled $name] ramp $trnoise_windows $trnoise_ramp]}
    }
} {{TAPCAL: build/tests/trnoise/trnoise_variable.raw: no v(ramp)} {TAPCAL: build/tests/trnoise/trnoise_grid.raw: point 7 is at 1.12016e-5 s, not at 7 T} {TAPCAL: build/tests/trnoise/trnoise_twice.raw: 2 plots, and the deck writes 1}}

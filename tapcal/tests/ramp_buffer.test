# Ramp buffers: the phase margin model, the size limits, the tolerances and a second simulation of the lag

set buffer_spec [tapcal::load_spec timer]
set buffer_sizes [tapcal::size::read timer]

# One pole at the origin's side and a unity-gain frequency of 10 Mrad/s, with an output pole
# at the same frequency: |L| = 1 at x^2 (1 + x^2) = 1, x = 0.786, so 90 - atan(0.786) = 51.8
test buffer-pm-1 {an output pole at the unity-gain frequency leaves 51.8 degrees, and a far one 90} {
    list [format %.1f [tapcal::block::timer::buffer_phase_margin 1e6 10e-6 1e-5 1e-12 1e5 1e-18 1e-12]] \
        [format %.0f [tapcal::block::timer::buffer_phase_margin 1e6 10e-6 1e-5 1e-12 1e5 1e-18 1e-18]]
} {51.8 90}

test buffer-pm-2 {a series resistor over 1/gm adds margin and one under it takes margin away} {
    set neutral [tapcal::block::timer::buffer_phase_margin 1e6 10e-6 1e-5 1e-12 1e5 1e-18 1e-12]
    set over [tapcal::block::timer::buffer_phase_margin 1e6 10e-6 1e-5 1e-12 2e5 1e-18 1e-12]
    set under [tapcal::block::timer::buffer_phase_margin 1e6 10e-6 1e-5 1e-12 0.5e5 1e-18 1e-12]
    list [expr {$over > $neutral + 5}] [expr {$under < $neutral - 5}]
} {1 1}

# The worst predicted figure over the CI corners, and its corner
proc buffer_worst {spec sizes key sense} {
    set pairs {}
    foreach corner [tapcal::kit::ci_corners] {
        lappend pairs [list [dict get $corner name] [dict get [tapcal::block::timer::buffer_predict $spec $sizes $corner] $key]]
    }
    lassign [tapcal::block::timer::gain_extremes $pairs] low high
    set name [expr {$sense eq "high" ? $high : $low}]
    return [list [lindex [lsearch -index 0 -inline $pairs $name] 1] $name]
}

test buffer-limits-1 {a lag limit just under the slowest corner's lag fails there, and just over it passes} {
    lassign [buffer_worst $buffer_spec $buffer_sizes tau high] tau name
    set spec $buffer_spec
    dict set spec b_tau_limit [expr {$tau * 0.999}]
    set failed [catch {tapcal::block::timer::buffer_limits $spec $buffer_sizes} message]
    dict set spec b_tau_limit [expr {$tau * 1.001}]
    list $failed [string match "the buffer's lag at $name *" $message] [catch {tapcal::block::timer::buffer_limits $spec $buffer_sizes}]
} {1 1 0}

test buffer-limits-2 {a gain floor just over the lowest corner's gain fails there, and just under it passes} {
    lassign [buffer_worst $buffer_spec $buffer_sizes gain_db low] gain name
    set spec $buffer_spec
    dict set spec b_gain_floor [expr {$gain + 0.01}]
    set failed [catch {tapcal::block::timer::buffer_limits $spec $buffer_sizes} message]
    dict set spec b_gain_floor [expr {$gain - 0.01}]
    list $failed [string match "the buffer's gain at $name *" $message] [catch {tapcal::block::timer::buffer_limits $spec $buffer_sizes}]
} {1 1 0}

test buffer-limits-3 {a phase margin floor just over the lowest loaded margin fails there} {
    lassign [buffer_worst $buffer_spec $buffer_sizes pm_loaded low] margin name
    set spec $buffer_spec
    dict set spec b_pm_floor [expr {$margin + 0.01}]
    set failed [catch {tapcal::block::timer::buffer_limits $spec $buffer_sizes} message]
    dict set spec b_pm_floor [expr {$margin - 0.01}]
    list $failed [string match "the buffer's phase margin (pm_loaded) at $name *" $message] \
        [catch {tapcal::block::timer::buffer_limits $spec $buffer_sizes}]
} {1 1 0}

test buffer-worst-1 {the worst of unequal figures is found with the corners in either order} {
    set spec $buffer_spec
    set values {}
    foreach corner [tapcal::kit::ci_corners] {
        lappend values [dict get [tapcal::block::timer::buffer_predict $spec $buffer_sizes $corner] tau]
    }
    list [expr {[lindex [buffer_worst $spec $buffer_sizes tau high] 0] == [tcl::mathfunc::max {*}$values]}] \
        [expr {[lindex [buffer_worst $spec $buffer_sizes tau low] 0] == [tcl::mathfunc::min {*}$values]}] \
        [expr {[tcl::mathfunc::max {*}$values] > [tcl::mathfunc::min {*}$values]}]
} {1 1 1}

test buffer-kinds-1 {the follower's error bound fails just past 0.2 mV, either sign, and the lag limit just past 40 ns} {
    tapcal::check::set_bound follow 0.2e-3
    tapcal::check::set_bound lag_limit 40e-9
    list [tapcal::check::within follow {} 0.2001e-3] [tapcal::check::within follow {} -0.2001e-3] \
        [tapcal::check::within follow {} 0.1999e-3] [tapcal::check::within lag_limit {} 40.01e-9] \
        [tapcal::check::within lag_limit {} 39.99e-9]
} {0 0 1 0 1}

test buffer-kinds-2 {the gain and phase floors fail just under 66 dB and 45 degrees} {
    tapcal::check::set_floor gain_db_floor 66
    tapcal::check::set_floor phase_floor 45
    list [tapcal::check::within gain_db_floor {} 65.99] [tapcal::check::within gain_db_floor {} 66.01] \
        [tapcal::check::within phase_floor {} 44.99] [tapcal::check::within phase_floor {} 45.01]
} {0 1 0 1}

test buffer-rows-1 {a bench log without the follower's error fails} -body {
    set corner [tapcal::kit::corner tt]
    dict set corner label tt
    dict set corner ci 1
    set logs [dict create check_buffer_tt "supply_current = 5e-06\ngain_db = 100\nlag = 3e-08\npm_loaded = 70\npm_bare = 100\nfloor_error = 1e-06\ntop_error = 1e-06\n"]
    tapcal::block::timer::buffer_rows $buffer_spec $buffer_sizes [list $corner] $logs
} -returnCodes error -match glob -result {*no value of follow_error*}

test buffer-rows-2 {a garbled figure in the bench log fails} -body {
    set corner [tapcal::kit::corner tt]
    dict set corner label tt
    dict set corner ci 1
    set logs [dict create check_buffer_tt "supply_current = 5e-06\nfollow_error = 1e-06\ngain_db = 1OO\nlag = 3e-08\npm_loaded = 70\npm_bare = 100\nfloor_error = 1e-06\ntop_error = 1e-06\n"]
    tapcal::block::timer::buffer_rows $buffer_spec $buffer_sizes [list $corner] $logs
} -returnCodes error -match glob -result {*gain_db*}

# The lag from the loop gain's slope at 100 kHz, against the delay of the output behind a ramp
# of the full-scale slope at tt, read 1 us after the ramp starts
test buffer-lag-1 {the lag from .ac and the lag behind a ramp agree within 10% at tt} {
    set header [tapcal::kit::header [tapcal::kit::corner tt]]
    set text [tapcal::ngspice::run case_buffer_lag [tapcal::ngspice::deck [file join $cases buffer_lag.sp] $header]]
    set values [tapcal::ngspice::values $text case_buffer_lag {lag_ramp}]
    set text [tapcal::ngspice::run case_buffer_ac [tapcal::ngspice::deck [tapcal::path benches buffer.sp] $header]]
    set ac [lindex [dict get [tapcal::ngspice::values $text case_buffer_ac {lag}] lag] 0]
    set ramp [lindex [dict get $values lag_ramp] 0]
    expr {abs($ramp / $ac - 1) < 0.1 ? "agree" : "ramp [format %.3g $ramp] s against ac [format %.3g $ac] s"}
} agree

# The ramp bench's nominal channel read through buffer_s with 1 pF, against the limit of
# ramp_inl
test buffer-ramp-1 {the nominal ramp through buffer_s keeps its INL under 0.5% of full scale at tt} {
    set header [tapcal::kit::header [tapcal::kit::corner tt]]
    tapcal::ngspice::run case_ramp_buffered [tapcal::ngspice::deck [file join $cases ramp_buffered.sp] $header]
    set file [tapcal::path build runs case_ramp_buffered ramp_1p00.dat]
    lassign [tapcal::measure::read_waves $file] time run ramp
    set inl [dict get [tapcal::measure::ramp $time $run $ramp 0.9 [tapcal::relative $file]] inl_pct]
    expr {$inl < 0.5 ? "within" : [format "INL %.2f%% of full scale" $inl]}
} within

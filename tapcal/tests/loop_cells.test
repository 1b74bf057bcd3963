# Loop cells: resistor, settled error, droop, the loop gain's band and the trim range

set loop_spec [tapcal::load_spec timer]
set loop_sizes [tapcal::size::read timer]

test loop-settled-1 {a step of 0.2 mV with K_i of 0.8 settles 0.25 mV off} {
    format %.6f [tapcal::block::timer::settled_error 0.2e-3 0.8]
} 0.000250

test loop-settled-2 {no transfer gain can't settle} -body {
    tapcal::block::timer::settled_error 0.2e-3 0.0
} -returnCodes error -result {a transfer gain of 0.0 can't settle the loop}

test loop-settled-3 {the settled error bound fails just past 0.3 mV and passes just under, either sign} {
    tapcal::check::set_bound settled 0.3e-3
    list [tapcal::check::within settled {} 0.301e-3] [tapcal::check::within settled {} -0.301e-3] \
        [tapcal::check::within settled {} 0.299e-3] [tapcal::check::within settled {} -0.299e-3]
} {0 0 1 1}

test loop-droop-1 {a drift of 0.5 mV on the store with an auxiliary pair of a fifth of the gm reads 0.1 mV at the input, either sign} {
    list [format %.6f [tapcal::block::timer::droop 0.5e-3 1.0e-5 5.0e-5]] [format %.6f [tapcal::block::timer::droop -0.5e-3 1.0e-5 5.0e-5]]
} {0.000100 0.000100}

test loop-droop-3 {a gm stage without gm fails} -body {
    tapcal::block::timer::droop 0.5e-3 1.0e-5 0.0
} -returnCodes error -result {a gm stage of 0.0 S has no input to refer the droop to}

test loop-droop-2 {the droop bound fails just past 0.1 mV} {
    tapcal::check::set_bound droop 0.1e-3
    list [tapcal::check::within droop {} 0.1001e-3] [tapcal::check::within droop {} 0.0999e-3]
} {0 1}

test loop-gain-1 {a transfer gain just past its tolerance fails, either way} {
    list [tapcal::check::within gain 0.8 0.961] [tapcal::check::within gain 0.8 0.639] \
        [tapcal::check::within gain 0.8 0.959] [tapcal::check::within gain 0.8 0.641]
} {0 0 1 1}

test loop-gain-2 {the loop gain at tt is the spec's, over the used range} {
    set corner [tapcal::kit::corner tt]
    set gains [lmap point [tapcal::block::timer::used_gains $loop_spec $loop_sizes $corner] {dict get $point g}]
    list [expr {abs([lindex $gains 0] - [dict get $loop_spec loop_gain]) < 0.01}] [expr {[lindex $gains 1] > [lindex $gains 0]}]
} {1 1}

# The lowest and highest loop gain over the CI corners' used ranges, with their corners
proc gain_extremes {spec sizes} {
    set low {Inf {}}
    set high {-Inf {}}
    foreach corner [tapcal::kit::ci_corners] {
        foreach point [tapcal::block::timer::used_gains $spec $sizes $corner] {
            set g [dict get $point g]
            if {$g < [lindex $low 0]} {
                set low [list $g [dict get $corner name]]
            }
            if {$g > [lindex $high 0]} {
                set high [list $g [dict get $corner name]]
            }
        }
    }
    return [list $low $high]
}

test loop-limits-1 {a floor of the loop gain just above the lowest corner's fails there, and just under it passes} {
    lassign [gain_extremes $loop_spec $loop_sizes] low high
    set spec $loop_spec
    dict set spec g_low [expr {[lindex $low 0] + 0.002}]
    set failed [catch {tapcal::block::timer::loop_limits $spec $loop_sizes} message]
    dict set spec g_low [expr {[lindex $low 0] - 0.002}]
    list $failed [string match "the loop gain would be * at [lindex $low 1], outside *" $message] \
        [catch {tapcal::block::timer::loop_limits $spec $loop_sizes}]
} {1 1 0}

test loop-limits-2 {a ceiling of the loop gain just under the highest corner's fails there, and just above it passes} {
    lassign [gain_extremes $loop_spec $loop_sizes] low high
    set spec $loop_spec
    dict set spec g_high [expr {[lindex $high 0] - 0.002}]
    set failed [catch {tapcal::block::timer::loop_limits $spec $loop_sizes} message]
    dict set spec g_high [expr {[lindex $high 0] + 0.002}]
    list $failed [string match "the loop gain would be * at [lindex $high 1], outside *" $message] \
        [catch {tapcal::block::timer::loop_limits $spec $loop_sizes}]
} {1 1 0}

test loop-limits-4 {the lowest loop gain is at ss_hot and the highest at ff_cold} {
    lassign [gain_extremes $loop_spec $loop_sizes] low high
    list [lindex $low 1] [lindex $high 1] [expr {[lindex $low 0] < [lindex $high 0]}]
} {ss_hot ff_cold 1}

test loop-limits-3 {a bias spread of 25% takes the trim range past a corner's need} -body {
    set spec $loop_spec
    dict set spec bias_spread 0.25
    tapcal::block::timer::loop_limits $spec $loop_sizes
} -returnCodes error -match glob -result {the trim range at * with ibias times *}

test loop-range-1 {the trim range is bounded by construction near 0.72 and 1.45, within 5% at the bottom and 2% at the top} {
    set result {}
    foreach corner [tapcal::kit::ci_corners] {
        lassign [tapcal::block::timer::tuning_range $loop_spec $loop_sizes $corner 1.0] low high
        lappend result [expr {abs($low / 0.72 - 1) < 0.05 && abs($high / 1.45 - 1) < 0.02}]
    }
    set result
} {1 1 1 1}

# One transfer of a 10 mV master error at a corner, returning K_i and the settled error
proc transfer_run {name corner} {
    set deck [tapcal::ngspice::deck [tapcal::path benches transfer.sp] [tapcal::kit::header $corner]]
    set log [tapcal::ngspice::run $name $deck]
    set values [tapcal::ngspice::values $log build/runs/$name/run.log {k_i offset}]
    set k_i [lindex [dict get $values k_i] 0]
    return [list $k_i [tapcal::block::timer::settled_error [lindex [dict get $values offset] 0] $k_i]]
}

test loop-headroom-1 {at ss, -40 C and 1.62 V the transfer gain is within 20% of its prediction} {
    set corner [tapcal::block::timer::headroom_corner $loop_spec]
    lassign [transfer_run case_transfer_ss_1v62 $corner] k_i settled
    set predicted [dict get [tapcal::block::timer::integrator_gain $loop_spec $loop_sizes $corner] k_i]
    tapcal::check::within gain $predicted $k_i
} 1

test loop-extremes-1 {the lowest and highest gains are found with the corners in either order} {
    list [tapcal::block::timer::gain_extremes {{a 0.8} {b 0.55} {c 1.1} {d 0.6}}] \
        [tapcal::block::timer::gain_extremes {{d 0.6} {c 1.1} {b 0.55} {a 0.8}}]
} {{b c} {b c}}

test loop-extremes-2 {of equal gains the first is taken} {
    tapcal::block::timer::gain_extremes {{a 0.7} {b 0.7}}
} {a a}

test loop-extremes-3 {no gains fail} -body {
    tapcal::block::timer::gain_extremes {}
} -returnCodes error -result {no loop gains to pick from}

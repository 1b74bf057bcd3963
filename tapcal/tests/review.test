# Cases of the design review that the ramp core can show

test review-case2-load {0 and 1 pF on vout_s, through buffer_s, give slave slopes within 0.05%} {
    set deck [tapcal::ngspice::deck [file join $cases vout_load.sp] [tapcal::kit::header [tapcal::kit::corner tt]]]
    set text [tapcal::ngspice::run case_vout_load $deck]
    set change [lindex [dict get [tapcal::ngspice::values $text case_vout_load slope_change_pct] slope_change_pct] 0]
    expr {abs($change) < 0.05 ? "within" : [format "moved by %.3f%%" $change]}
} within

# run_m wins when both are high, and the current goes to the dump node when neither is
test source-steering-1 {each state of run_m and run_s sends at least 99.9% of the current where it belongs} {
    set deck [tapcal::ngspice::deck [file join $cases steering_op.sp] [tapcal::kit::header [tapcal::kit::corner tt]]]
    set text [tapcal::ngspice::run case_steering_op $deck]
    set names {}
    foreach state {00 01 10 11} {
        lappend names master_$state slave_$state dump_$state
    }
    set values [tapcal::ngspice::values $text case_steering_op $names]
    set wrong {}
    foreach state {00 01 10 11} expected {dump slave master master} {
        if {[lindex [dict get $values ${expected}_$state] 0] < 0.999} {
            lappend wrong "$state to $expected"
        }
    }
    set wrong
} {}

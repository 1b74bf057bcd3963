# Cases of the second review of the plan that a channel can show

test review-case2-load {50 fF on vout_s moves the slave slope by less than 0.1%} {
    set deck [tapcal::ngspice::deck [file join $cases vout_load.sp] [tapcal::kit::header [tapcal::kit::corner tt]]]
    set text [tapcal::ngspice::run case_vout_load $deck]
    set change [lindex [dict get [tapcal::ngspice::values $text case_vout_load slope_change_pct] slope_change_pct] 0]
    expr {abs($change) < 0.1 ? "within" : [format "moved by %.2f%%" $change]}
} within

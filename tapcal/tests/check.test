# Tolerances of tapcal check, the worst figure, and garbled input

test check-within-1 {a relative figure just inside and just past 3%} {
    list [tapcal::check::within current 1.0e-6 1.0299e-6] [tapcal::check::within current 1.0e-6 1.0301e-6] \
        [tapcal::check::within current 1.0e-6 0.9699e-6]
} {1 0 0}

test check-within-2 {an absolute figure just inside and just past 40 mV} {
    list [tapcal::check::within voltage 0.5 0.5399] [tapcal::check::within voltage 0.5 0.5401] \
        [tapcal::check::within voltage 0.5 0.4599]
} {1 0 0}

test check-within-3 {a ratio figure past a factor of 2 on either side} {
    list [tapcal::check::within gds 1e-8 1.99e-8] [tapcal::check::within gds 1e-8 2.01e-8] \
        [tapcal::check::within gds 1e-8 0.499e-8] [tapcal::check::within gds 1e-8 0.501e-8]
} {1 0 0 1}

test check-within-4 {every kind has its limit just past it} {
    set results {}
    foreach {kind predicted inside outside} {
        gm 1e-5 1.19e-5 1.21e-5
        margin 0.2 0.279 0.281
        slope 0.5 0.5149 0.5151
        pedestal -0.5e-3 -0.9e-3 -1.01e-3
        inl 0.0 0.0099 0.0101
    } {
        lappend results [tapcal::check::within $kind $predicted $inside] [tapcal::check::within $kind $predicted $outside]
    }
    set results
} {1 0 1 0 1 0 1 0 1 0}

test check-within-5 {a garbled simulated value fails} -body {
    tapcal::check::within current 1e-6 nan-ish
} -returnCodes error -match glob -result {a current figure is not a number*}

test check-within-6 {an unknown kind fails} -body {
    tapcal::check::within noise 1 1
} -returnCodes error -result {no tolerance for figures of kind 'noise'}

test check-worst-1 {the worst row is found in either order} {
    set small [tapcal::check::row tt vbc voltage 1.0 0.5 0.51]
    set large [tapcal::check::row ss vbc voltage 1.0 0.5 0.53]
    list [dict get [tapcal::check::worst [list $small $large]] corner] \
        [dict get [tapcal::check::worst [list $large $small]] corner]
} {ss ss}

test check-worst-2 {a ratio below the prediction counts as much as one above} {
    set above [tapcal::check::row tt gds gds 1.0 1e-8 1.5e-8]
    set below [tapcal::check::row ss gds gds 1.0 1e-8 0.6e-8]
    list [dict get [tapcal::check::worst [list $above $below]] corner] \
        [dict get [tapcal::check::worst [list $below $above]] corner]
} {ss ss}

test check-command-1 {an unknown block fails} -body {
    tapcal::check::command nokit_block
} -returnCodes error -match glob -result {unknown block*}

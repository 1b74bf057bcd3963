# Tolerances of tapcal check, the worst figure, and garbled input

test check-within-1 {a relative figure just inside and just past 3%} {
    list [tapcal::check::within current 1.0e-6 1.0299e-6] [tapcal::check::within current 1.0e-6 1.0301e-6] \
        [tapcal::check::within current 1.0e-6 0.9699e-6]
} {1 0 0}

test check-within-2 {an absolute figure just inside and just past 40 mV} {
    list [tapcal::check::within voltage 0.5 0.5399] [tapcal::check::within voltage 0.5 0.5401] \
        [tapcal::check::within voltage 0.5 0.4599]
} {1 0 0}

test check-within-3 {a ratio figure past a factor of 1.5 on either side} {
    list [tapcal::check::within gds 1e-8 1.49e-8] [tapcal::check::within gds 1e-8 1.51e-8] \
        [tapcal::check::within gds 1e-8 0.66e-8] [tapcal::check::within gds 1e-8 0.67e-8]
} {1 0 0 1}

test check-within-4 {every kind has its limit just past it} {
    set results {}
    foreach {kind predicted inside outside} {
        gm 1e-5 1.19e-5 1.21e-5
        margin 0.2 0.229 0.231
        headroom 1.4 1.479 1.481
        slope 0.5 0.5149 0.5151
        pedestal -0.5e-3 -0.9e-3 -1.01e-3
        inl 0.0 0.0099 0.0101
    } {
        lappend results [tapcal::check::within $kind $predicted $inside] [tapcal::check::within $kind $predicted $outside]
    }
    set results
} {1 0 1 0 1 0 1 0 1 0 1 0}

# Values chosen so that the figure lies exactly on its limit in floating point, which
# the test confirms before it relies on it
test check-within-7 {every kind passes exactly at its limit and fails just past it, on both sides} {
    set results {}
    dict for {kind tolerance} $tapcal::check::kinds {
        lassign $tolerance rule limit
        switch -- $rule {
            rel {
                set predicted 100.0
                set above [expr {$predicted + $limit * $predicted}]
                set below [expr {$predicted - $limit * $predicted}]
                set exact [expr {abs($above - $predicted) == $limit * $predicted && abs($below - $predicted) == $limit * $predicted}]
            }
            abs - bound {
                set predicted 0.0
                set above [expr {double($limit)}]
                set below [expr {-double($limit)}]
                set exact 1
            }
            ratio {
                set predicted 2.0
                set above [expr {$predicted * $limit}]
                set below [expr {$predicted / $limit}]
                set exact [expr {$above / $predicted == $limit && $predicted / $below == $limit}]
            }
        }
        lappend results $kind $exact \
            [tapcal::check::within $kind $predicted $above] [tapcal::check::within $kind $predicted $below] \
            [tapcal::check::within $kind $predicted [expr {$above + 1e-9 * abs($above)}]] \
            [tapcal::check::within $kind $predicted [expr {$below - 1e-9 * abs($below)}]]
    }
    set results
} {current 1 1 1 0 0 gm 1 1 1 0 0 gds 1 1 1 0 0 voltage 1 1 1 0 0 margin 1 1 1 0 0 headroom 1 1 1 0 0 slope 1 1 1 0 0 pedestal 1 1 1 0 0 inl 1 1 1 0 0}

test check-within-8 {a relative figure with a prediction of zero fails, even when the simulation is zero too} {
    list [tapcal::check::within current 0.0 0.0] [tapcal::check::within current 0.0 1e-9] \
        [tapcal::check::excess current 0.0 0.0]
} {0 0 Inf}

test check-within-9 {a ratio figure with a zero or negative value fails} {
    list [tapcal::check::within gds 0.0 1e-8] [tapcal::check::within gds 1e-8 0.0] \
        [tapcal::check::within gds -1e-8 -1e-8] [tapcal::check::within gds 1e-8 -1e-8]
} {0 0 0 0}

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

test check-verdict-1 {a table with one figure just outside its tolerance fails} -body {
    set inside [tapcal::check::row tt current current 1.0 1.0e-6 1.0299e-6]
    set outside [tapcal::check::row tt current current 1.45 1.0e-6 1.0301e-6]
    tapcal::check::verdict [list $inside $outside]
} -returnCodes error -match glob -result {1 of 2 figures lie outside their tolerance} -output *

test check-verdict-2 {a table with every figure inside passes} -body {
    tapcal::check::verdict [list [tapcal::check::row tt current current 1.0 1.0e-6 1.0299e-6]]
} -match glob -output {*current*ok*}

test check-print-1 {the INL line is printed as a bound, not as a prediction} -body {
    tapcal::check::print [list [tapcal::check::row tt inl inl 1.0 0.01 0.0003]]
} -match glob -output {*at most 0.01*not predicted*}

# A copy of the project whose operating-point bench reports the source current 4.5% high,
# which puts the rows nearest their prediction just past the 3% tolerance
test check-command-2 {tapcal check exits non-zero when a simulated figure lies outside its tolerance} -body {
    set copy [tapcal::path build tests check_miss]
    file delete -force $copy
    file mkdir $copy/build
    foreach folder {tapcal design benches signoff} {
        file copy [tapcal::path $folder] $copy/$folder
    }
    foreach folder {devices netlist} {
        file copy [tapcal::path build $folder] $copy/build/$folder
    }
    file copy -force [file join $cases channel_op_current_high.sp] $copy/benches/channel_op.sp
    list [catch {exec tclsh $copy/tapcal/tapcal check channel 2>@1} output] [regexp {lie outside their tolerance} $output] \
        [regexp {current\s+\S+\s+\S+\s+\S+\s+rel 0.03\s+MISS} $output]
} -result {1 1 1}

# A prediction off by a factor of 2 either way must fall outside its tolerance at every row
# that tapcal check prints. Bounds predict nothing, so they are left out.
proc factor2_through {kinds} {
    set spec [tapcal::load_spec timer]
    set sizes [tapcal::size::read]
    set through {}
    foreach corner [tapcal::kit::ci_corners] {
        dict for {ratio point} [tapcal::check::predictions $spec $sizes $corner] {
            foreach {figure kind} [concat $tapcal::check::figures {slope slope pedestal pedestal}] {
                if {$kind ni $kinds} {
                    continue
                }
                set predicted [dict get $point $figure]
                if {[tapcal::check::within $kind $predicted [expr {2.0 * $predicted}]]
                        || [tapcal::check::within $kind $predicted [expr {0.5 * $predicted}]]} {
                    lappend through "$figure [dict get $corner name] $ratio"
                }
            }
        }
    }
    return $through
}

test check-factor2-1 {no tolerance but the pedestal's lets a prediction off by a factor of 2 through} {
    set kinds {}
    dict for {kind tolerance} $tapcal::check::kinds {
        if {[lindex $tolerance 0] ne "bound" && $kind ne "pedestal"} {
            lappend kinds $kind
        }
    }
    factor2_through $kinds
} {}

test check-factor2-2 {the pedestal tolerance catches a prediction off by a factor of 2} {
    factor2_through pedestal
} {}

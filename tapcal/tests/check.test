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
        pedestal -0.5e-3 -0.79e-3 -0.81e-3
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
            min {
                set predicted {}
                set above [expr {double($limit)}]
                set below [expr {double($limit)}]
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
} {current 1 1 1 0 0 gm 1 1 1 0 0 gds 1 1 1 0 0 voltage 1 1 1 0 0 margin 1 1 1 0 0 headroom 1 1 1 0 0 slope 1 1 1 0 0 pedestal 1 1 1 0 0 noise 1 1 1 0 0 psd 1 1 1 0 0 sigma 1 1 1 0 0 inl 1 1 1 0 0 match 1 1 1 0 0 full_scale 1 1 1 0 0 saturation 1 1 1 1 0}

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
    tapcal::check::within nokind 1 1
} -returnCodes error -result {no tolerance for figures of kind 'nokind'}

test check-within-10 {a floor passes at it and fails just under it, and a negative value counts as far under} {
    list [tapcal::check::within saturation {} 0.05] [tapcal::check::within saturation {} 0.0499] \
        [tapcal::check::excess saturation {} 0.04] [tapcal::check::excess saturation {} -0.01]
} {1 0 1.25 Inf}

test check-within-11 {a bound or a floor needs no prediction, but a relative figure does} -body {
    list [tapcal::check::within full_scale {} 0.0002] [tapcal::check::within saturation {} 0.06] \
        [catch {tapcal::check::within noise {} 0.0002}]
} -result {1 1 1}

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

test check-print-1 {a bound and a floor with nothing predicted are printed as such} -body {
    tapcal::check::print [list [tapcal::check::row tt full_scale full_scale 1.0 {} 0.0002] \
        [tapcal::check::row tt margin_fix saturation 1.45 {} 0.06]]
} -match glob -output {*at most 0.25e-3*at least 0.05*}

# A copy of the project whose operating-point bench reports the source current 4.5% high,
# which puts every current row past the 3% tolerance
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
    file copy -force [file join $cases source_op_current_high.sp] $copy/benches/source_op.sp
    list [catch {exec tclsh $copy/tapcal/tapcal check timer 2>@1} output] [regexp {lie outside their tolerance} $output] \
        [regexp {current\s+\S+\s+\S+\s+\S+\s+rel 0.03\s+MISS} $output]
} -result {1 1 1}

# A prediction off by a factor of 2 either way must fall outside its tolerance at every row
# that tapcal check prints. Bounds and floors predict nothing, so they are left out.
proc factor2_through {kinds} {
    set spec [tapcal::load_spec timer]
    set sizes [tapcal::size::read]
    set through {}
    foreach corner [tapcal::check::corners $spec] {
        set ratios [list {*}$tapcal::check::ratios [tapcal::size::calibrated_ratio $spec $sizes $corner]]
        dict for {ratio point} [tapcal::check::predictions $spec $sizes $corner $ratios] {
            if {[dict get $corner name] eq "tt" && $ratio == 1.0} {
                dict set point mismatch_sigma [tapcal::check::mismatch $spec $sizes $corner]
            }
            foreach {figure kind} [concat $tapcal::check::figures {slope slope pedestal pedestal noise noise mismatch_sigma sigma}] {
                if {$kind ni $kinds || ![dict exists $point $figure] || [dict get $point $figure] eq ""} {
                    continue
                }
                set predicted [dict get $point $figure]
                if {[tapcal::check::within $kind $predicted [expr {2.0 * $predicted}]]
                        || [tapcal::check::within $kind $predicted [expr {0.5 * $predicted}]]} {
                    lappend through "$figure [dict get $corner label] $ratio"
                }
            }
        }
    }
    return $through
}

test check-factor2-1 {no tolerance but the pedestal's, tested below, lets a prediction off by a factor of 2 through} {
    set kinds {}
    dict for {kind tolerance} $tapcal::check::kinds {
        if {[lindex $tolerance 0] ni {bound min} && $kind ne "pedestal"} {
            lappend kinds $kind
        }
    }
    factor2_through $kinds
} {}

test check-factor2-2 {the pedestal tolerance catches a prediction off by a factor of 2} {
    factor2_through pedestal
} {}

# Kit Monte Carlo prediction and its parts, against hand values

test check-mismatch-1 {the capacitor term is the kit's constant over the side, twice in power} {
    set matching [tapcal::kit::matching]
    set side [tapcal::kit::mim_side 2.0e-12]
    set edge [dict get [tapcal::kit::mim] edge]
    format %.5f [expr {100.0 * sqrt(2.0) * [dict get $matching cap] / ($side + $edge)}]
} 0.02102

# 0.0047 um / 31.62 um is 0.0149% a capacitor, and 0.0210% for the ratio of two. The
# switches add little, and a prediction twice the capacitors alone would fail the check.
test check-mismatch-2 {the prediction lies between the capacitors alone and 1.2 times that} {
    set spec [tapcal::load_spec timer]
    set sigma [tapcal::check::mismatch $spec [tapcal::size::read] [tapcal::kit::corner tt]]
    list [expr {$sigma >= 0.02102}] [expr {$sigma < 1.2 * 0.02102}]
} {1 1}

test check-deviation-1 {the sample deviation of 1, 2, 3 and 4 is sqrt(5/3)} {
    format %.6f [tapcal::check::deviation {4 1 3 2}]
} [format %.6f [expr {sqrt(5.0 / 3.0)}]]

# 1 nS on 1 uA over a 0.9 V full scale: 0.64 / 12 * 1e-9 * 0.9 / 1e-6 = 4.8e-5, so 0.0048% FS
test check-bow-1 {the bow of an output conductance matches the hand value} {
    set point {gds_source 1e-7 gds_casc 1e-7 gm_casc 1e-5 gds_steer 1e-6 gm_steer 1e-6 current 1e-6}
    format %.4g [tapcal::check::bow {vref 0.9} $point]
} 0.0048

test check-noise-1 {a noise file that is not the source's fails} -body {
    tapcal::check::source_noise [noise_deck_file noise_good.raw] 2
} -returnCodes error -match glob -result {*devices of the source in a plot, not 7}

test check-noise-2 {a noise file with too few plots fails} -body {
    tapcal::check::source_noise [noise_deck_file noise_small.raw] 4
} -returnCodes error -match glob -result {*noise plots, not 4}

test check-corners-1 {the headroom corner follows the CI corners, at its own supply} {
    set corners [tapcal::check::corners [tapcal::load_spec timer]]
    lmap corner $corners {list [dict get $corner label] [dict get $corner vdd] [dict get $corner ci]}
} {{tt 1.8 1} {ss_hot 1.8 1} {ff_cold 1.8 1} {ss_cold 1.8 1} {ss_cold_1v62 1.62 0}}

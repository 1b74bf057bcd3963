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
        lassign $tolerance rule limit high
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
            band {
                set predicted 2.0
                set above [expr {$predicted * $high}]
                set below [expr {$predicted * $limit}]
                set exact [expr {$above / $predicted == $high && $below / $predicted == $limit}]
            }
        }
        lappend results $kind $exact \
            [tapcal::check::within $kind $predicted $above] [tapcal::check::within $kind $predicted $below] \
            [tapcal::check::within $kind $predicted [expr {$above + 1e-9 * abs($above)}]] \
            [tapcal::check::within $kind $predicted [expr {$below - 1e-9 * abs($below)}]]
    }
    set results
} {current 1 1 1 0 0 gm 1 1 1 0 0 gds 1 1 1 0 0 voltage 1 1 1 0 0 margin 1 1 1 0 0 headroom 1 1 1 0 0 slope 1 1 1 0 0 pedestal 1 1 1 0 0 noise 1 1 1 0 0 psd 1 1 1 0 0 sigma 1 1 1 0 0 threshold 1 1 1 0 0 inl 1 1 1 0 0 match 1 1 1 0 0 full_scale 1 1 1 0 0 settle 1 1 1 0 0 saturation 1 1 1 1 0 gain 1 1 1 0 0 trim 1 1 1 0 0 pole 1 1 1 0 0 gain_floor 1 1 1 1 0 gain_ceiling 1 1 1 0 0 settled 1 1 1 0 0 droop 1 1 1 0 0 supply 1 1 1 0 0 gain_db 1 1 1 0 0 gain_db_floor 1 1 1 1 0 lag 1 1 1 0 0 lag_limit 1 1 1 0 0 phase 1 1 1 0 0 phase_floor 1 1 1 1 0 follow 1 1 1 0 0}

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
        [catch {tapcal::check::within noise {} 0.0002} message] $message
} -result {1 1 1 {a noise figure is not a number (predicted '', simulated '0.0002')}}

# The limits as written here, so that a table edited by mistake fails
test check-kinds-1 {every kind has the tolerance that the datasheet states} {
    dict remove $tapcal::check::kinds full_scale
} {current {rel 0.03} gm {rel 0.20} gds {ratio 1.5} voltage {abs 0.04} margin {abs 0.03} headroom {abs 0.08} slope {rel 0.03} pedestal {abs 0.3e-3} noise {rel 0.20} psd {ratio 1.5} sigma {band 0.715 1.304} threshold {ratio 1.5} inl {bound 0.01} match {bound 0.1} settle {bound 600e-9} saturation {min 0.05} gain {rel 0.2} trim {rel 0.06} pole {ratio 1.5} gain_floor {min 0.5} gain_ceiling {bound 1.2} settled {bound 0.3e-3} droop {bound 0.1e-3} supply {rel 0.15} gain_db {abs 8} gain_db_floor {min 66} lag {rel 0.25} lag_limit {bound 40e-9} phase {abs 15} phase_floor {min 45} follow {bound 0.2e-3}}

# 0.1910 mV of current noise and sqrt(kT/C) = 45.5 uV at 27 C on 1.99965 pF make 0.1964 mV
# in power, where a plain sum would give 0.2365 mV
test check-vout-1 {the noise bench's figure is the current's and the reset's in power} {
    set spec [tapcal::load_spec timer]
    set point [dict get [tapcal::block::timer::predictions $spec [tapcal::size::read timer] [tapcal::kit::corner tt] 1.0] 1.0]
    set reset [expr {sqrt(1.380649e-23 * 300.15 / 1.99965e-12)}]
    list [format %.4f [expr {[dict get $point noise] * 1e3}]] [format %.4f [expr {$reset * 1e3}]] \
        [format %.4f [expr {[dict get $point vout_rms] * 1e3}]]
} {0.1910 0.0455 0.1964}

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
    set sizes [tapcal::size::read timer]
    set through {}
    foreach corner [tapcal::block::timer::corners $spec] {
        set ratios [list {*}$tapcal::block::timer::ratios [tapcal::block::timer::calibrated_ratio $spec $sizes $corner]]
        dict for {ratio point} [tapcal::block::timer::predictions $spec $sizes $corner $ratios] {
            if {[dict get $corner name] eq "tt" && $ratio == 1.0} {
                dict set point mismatch_sigma [tapcal::block::timer::mismatch $spec $sizes $corner]
            }
            foreach {figure kind} [concat $tapcal::block::timer::figures {slope slope pedestal pedestal noise noise mismatch_sigma sigma}] {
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

# Hand values of the parts at tt, from I = 1.10099 uA, C = 1.99965 pF, vref = 0.9 V and the device
# tables. Driver: 100 I 5 ns / 1.8 V / (C vref) = 0.16994 %/V. Reset: half of 1 um times
# (3.7527 - 1.0838) fF/um over C vref = 0.07415 %/V. Steering: the cascode's 5.5 um at
# 0.06216 fF/um, two open switches at 0.10483 fF, and the conducting switch's 2.4977 fF less
# 0.10483 fF make 2.9445 fF, so 0.16361 %/V.
test check-mismatch-2 {each part's sensitivity matches its hand value at tt} {
    set terms [tapcal::block::timer::mismatch_terms [tapcal::load_spec timer] [tapcal::size::read timer] [tapcal::kit::corner tt]]
    lmap name {driver_p driver_n reset steering} {
        format %.4f [dict get $terms $name sensitivity]
    }
} {0.1699 0.1699 0.0742 0.1636}

# With 3.356 mV um (NMOS) and 5.856 mV um (PMOS) over the root of the gate area, and the NMOS
# model's factors (1 + 0.064 / l - 0.008) (1 + 0.245 / w - 0.035) (1 + 0.056 / (w l) - 0.001)
test check-mismatch-3 {the threshold sigma of each device follows the kit, with the NMOS scaling} {
    list [format %.5f [tapcal::kit::vth_sigma nfet 0.42 0.15]] [format %.5f [tapcal::kit::vth_sigma pfet 0.84 0.15]] \
        [format %.5f [tapcal::kit::vth_sigma nfet 1 0.5]] [format %.5f [tapcal::kit::vth_sigma pfet 1 0.5]]
} {0.05545 0.01650 0.00715 0.00828}

test check-mismatch-4 {the total is every part twice, in power} {
    set spec [tapcal::load_spec timer]
    set sizes [tapcal::size::read timer]
    set corner [tapcal::kit::corner tt]
    set sum 0.0
    dict for {name term} [tapcal::block::timer::mismatch_terms $spec $sizes $corner] {
        set sum [expr {$sum + [dict get $term sigma] ** 2}]
    }
    expr {abs([tapcal::block::timer::mismatch $spec $sizes $corner] - sqrt(2 * $sum)) < 1e-12}
} 1

# A kit folder whose model file is edited, for the threshold reader
proc mismatch_kit {name edit} {
    set folder [tapcal::path build tests $name sky130A libs.tech combined continuous]
    file delete -force [tapcal::path build tests $name]
    file mkdir $folder
    set source [file join [tapcal::kit::folder] continuous]
    file copy [file join $source models_global.spice] $folder
    set text [tapcal::read_file [file join $source models_fet.spice]]
    tapcal::write_file [file join $folder models_fet.spice] [{*}$edit $text]
    file copy [file join [tapcal::kit::folder] sky130.lib.spice] [file dirname $folder]
    return [tapcal::path build tests $name]
}

proc mismatch_kit_sigma {root type} {
    set saved [tapcal::kit::pdk_root]
    set ::env(PDK_ROOT) $root
    set code [catch {tapcal::kit::vth_sigma $type 1 0.5} result]
    set ::env(PDK_ROOT) $saved
    list $code $result
}

proc mismatch_drop_delvto {text} {
    regsub -all {\+ delvto = .swx_vth[^\n]*\n} $text {}
}

proc mismatch_garble_delvto {text} {
    regsub {(\+ delvto = .swx_vth\*)\(0\.008} $text {\1(nokit_factor*0.008}
}

# The PMOS mismatch term moved out of its place at the end of delvto
proc mismatch_move_pfet {text} {
    set term "+sw_mm_vth0_sky130_fd_pr__pfet_01v8*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)"
    string map [list "$term\x7d" "\x7d"] $text
}

test check-mismatch-5 {a model file without the NMOS delvto, or with an unreadable scaling, fails} -body {
    set missing [mismatch_kit kit_no_delvto mismatch_drop_delvto]
    set garbled [mismatch_kit kit_garbled_delvto mismatch_garble_delvto]
    set moved [mismatch_kit kit_pfet_delvto mismatch_move_pfet]
    list [mismatch_kit_sigma $missing nfet] [mismatch_kit_sigma $garbled nfet] [mismatch_kit_sigma $moved pfet] \
        [lindex [mismatch_kit_sigma $missing pfet] 0]
} -match glob -result {{1 {*no delvto in sky130_fd_pr__nfet_01v8}} {1 {*neither scaled as a whole nor added last}} {1 {*neither scaled as a whole nor added last}} 0}

# Two groups of unequal size, in both orders: (1 + 0 + 1 + 1 + 1) / (2 + 1) = 4 / 3
test check-pooled-1 {the pooled deviation takes each group about its own mean} {
    list [format %.6f [tapcal::check::pooled_deviation {{1 2 3} {10 12}}]] \
        [format %.6f [tapcal::check::pooled_deviation {{10 12} {1 2 3}}]]
} [list [format %.6f [expr {sqrt(4.0 / 3)}]] [format %.6f [expr {sqrt(4.0 / 3)}]]]

test check-pooled-2 {a group of one sample fails} -body {
    tapcal::check::pooled_deviation {{1 2 3} {4}}
} -returnCodes error -result {a group of 1 samples has no deviation}

# The band sits at 0.715 and 1.304 of the prediction
test check-band-1 {a sigma just inside and just past either end of its band, and a zero} {
    list [tapcal::check::within sigma 0.02 [expr {0.02 * 0.716}]] [tapcal::check::within sigma 0.02 [expr {0.02 * 0.714}]] \
        [tapcal::check::within sigma 0.02 [expr {0.02 * 1.303}]] [tapcal::check::within sigma 0.02 [expr {0.02 * 1.305}]] \
        [tapcal::check::within sigma 0.02 0.0] [format %.3f [tapcal::check::excess sigma 0.02 [expr {0.02 * 1.304}]]] \
        [format %.3f [tapcal::check::excess sigma 0.02 [expr {0.02 * 0.715}]]]
} {1 0 1 0 0 1.000 1.000}

# Edge overlap from the tables' two shortest lengths: 0.27555 - 0.15 (0.67390 - 0.27555) / 0.35
test check-overlap-1 {the edge overlap of a 1 um PMOS is its off capacitance taken back to zero length} {
    format %.5f [expr {[tapcal::devices::edge_overlap [tapcal::kit::corner tt] pfet 1] * 1e15}]
} 0.10483

test check-deviation-1 {the sample deviation of 1, 2, 3 and 4 is sqrt(5/3)} {
    format %.6f [tapcal::check::deviation {4 1 3 2}]
} [format %.6f [expr {sqrt(5.0 / 3.0)}]]

# 1 nS on 1 uA over a 0.9 V full scale: 0.64 / 12 * 1e-9 * 0.9 / 1e-6 = 4.8e-5, so 0.0048% FS
test check-bow-1 {the bow of an output conductance matches the hand value} {
    set point {gds_source 1e-7 gds_casc 1e-7 gm_casc 1e-5 gds_steer 1e-6 gm_steer 1e-6 current 1e-6}
    format %.4g [tapcal::block::timer::bow {vref 0.9} $point]
} 0.0048

test check-noise-1 {a noise file that is not the source's fails} -body {
    tapcal::block::timer::source_noise [noise_deck_file noise_good.raw] 2
} -returnCodes error -match glob -result {*devices of the source in a plot, not 8}

test check-noise-2 {a noise file with too few plots fails} -body {
    tapcal::block::timer::source_noise [noise_deck_file noise_small.raw] 4
} -returnCodes error -match glob -result {*noise plots, not 4}

test check-noise-3 {a noise file with more plots than asked for fails} -body {
    tapcal::block::timer::source_noise [noise_deck_file noise_good.raw] 1
} -returnCodes error -result {build/runs/case_noise_deck/noise_good.raw: 2 noise plots, not 1}

# An ASCII raw file of one noise plot with COUNT devices of the source at two frequencies
proc check_noise_devices {count} {
    set lines [list "Title: devices" "Date: none" "Plotname: Noise Spectral Density Curves" "Flags: real" \
        "No. Variables: [expr {$count + 1}]" "No. Points: 2" "Variables:" "\t0\tfrequency\tfrequency"]
    for {set index 1} {$index <= $count} {incr index} {
        lappend lines "\t$index\tonoise.m.xsource.m$index\tvoltage-density"
    }
    lappend lines "Values:"
    foreach point {0 1} frequency {10 100} {
        lappend lines " $point\t$frequency"
        for {set index 1} {$index <= $count} {incr index} {
            lappend lines "\t1e-12"
        }
    }
    set file [tapcal::path build tests noise_devices_$count.raw]
    tapcal::write_file $file [join $lines \n]\n
    return $file
}

test check-noise-4 {eight devices of the source pass, and one more fails} {
    list [llength [tapcal::block::timer::source_noise [check_noise_devices 8] 1]] \
        [catch {tapcal::block::timer::source_noise [check_noise_devices 9] 1} message] $message
} {1 1 {build/tests/noise_devices_9.raw: 9 devices of the source in a plot, not 8}}

test check-corners-1 {the headroom corner follows the CI corners, at its own supply} {
    set corners [tapcal::block::timer::corners [tapcal::load_spec timer]]
    lmap corner $corners {list [dict get $corner label] [dict get $corner vdd] [dict get $corner ci]}
} {{tt 1.8 1} {ss_hot 1.8 1} {ff_cold 1.8 1} {ss_cold 1.8 1} {ss_cold_1v62 1.62 0}}

# A second simulation of the drive delay that the pedestal carries: 0.21 ns at tt, and a
# prediction off by a factor of 2 lies 0.1 ns or more away
test check-delay-1 {the drive delay lies within 0.06 ns of the slave NAND's simulated delay at tt} {
    set corner [tapcal::kit::corner tt]
    set deck [tapcal::ngspice::deck [file join $cases drive_delay.sp] [tapcal::kit::header $corner]]
    set log [tapcal::ngspice::run case_drive_delay $deck]
    set simulated [lindex [dict get [tapcal::ngspice::values $log drive_delay delay_s] delay_s] 0]
    set predicted [tapcal::block::timer::drive_delay [tapcal::load_spec timer] [tapcal::size::read timer] $corner]
    expr {abs($predicted - $simulated) <= 0.06e-9 ? "within" : "predicted $predicted s, simulated $simulated s"}
} within

test check-limit-1 {a floor and a bound take a limit from the block, and fail just past it} {
    set saved $tapcal::check::kinds
    tapcal::check::set_floor gain_floor 0.6
    tapcal::check::set_bound gain_ceiling 1.1
    set result [list [tapcal::check::within gain_floor {} 0.5999] [tapcal::check::within gain_floor {} 0.6] \
        [tapcal::check::within gain_ceiling {} 1.1001] [tapcal::check::within gain_ceiling {} 1.1]]
    set tapcal::check::kinds $saved
    set result
} {0 1 0 1}

test check-limit-2 {a floor set on a kind that is not one fails} -body {
    tapcal::check::set_floor gain 0.6
} -returnCodes error -result {'gain' is not a floor}

test check-limit-3 {a garbled floor fails} -body {
    tapcal::check::set_floor gain_floor 0,6
} -returnCodes error -result {the floor of gain_floor, '0,6', is not a number}

test check-limit-4 {a bound set on a kind that is not one fails} -body {
    tapcal::check::set_bound gain_floor 0.6
} -returnCodes error -result {'gain_floor' is not a bound}

# Predictions of the timer beside ngspice at every corner, and the runs that make them

variable ratios {0.72 1.0 1.45}

# Each seed's two cores give a sample of either order, so 32 seeds give 64 samples, and the
# sigma has 62 degrees of freedom once each order's mean is taken out
variable seeds 32

# Time step of the drive delay, s
variable delay_step 10e-12

# Gate moves of the threshold sensitivity runs, in V
variable threshold_shifts {0.02 -0.02}
variable spectrum_points {psd_100hz 100 psd_10khz 1e4 psd_100khz 1e5}

# noisy devices of the source: the stack's two, the trim device's two fingers, the cascode and
# the three steering switches
variable source_devices 8

# op figures of the source, and the kind of each
variable figures {
    current     current
    vsg_fix     voltage
    vsg_trim    voltage
    vbc         voltage
    vds_src     voltage
    steer_node  voltage
    gm_casc     gm
    gds_casc    gds
    margin_fix  margin
    margin_trim margin
    margin_casc margin
    vout_max    headroom
}

# Printed under the table
variable notes {
    {The INL predicted is the bow from the source's output conductance alone. The simulated INL is held under a}
    {bound, a tenth of the design goal of 0.1% FS, because the switches on the ramp node add more.}
    {The predicted noise density takes the fixed stack as one device of twice the length. Above about 1 MHz the}
    {stack's middle node lets the upper device's own noise through, which the prediction leaves out, so the density}
    {rows stop at 100 kHz and the integrated rows carry that part of the difference.}
}

# The ramp's value at the start edge of its run input, from the charge that the switches put
# on it and the delay of its drive. The reset switch gives half its channel and its overlap
# as its gate falls, and its channel is read with no voltage across it, so the triode gate
# capacitance counts. The slave switch's gate falls across its drain overlap. The dump switch
# opens after the slave switch has closed, and half its channel goes to the cascode drain,
# which passes it on to the ramp. The current arrives when the NAND's output has switched,
# so the ramp starts late by that delay.
proc pedestal {spec sizes corner point {delay {}}} {
    set vdd [dict get $corner vdd]
    set dis_w [dict get $sizes dis_w]
    set on [tapcal::devices::at_vgs $corner nfet [dict get $sizes dis_l] $vdd [lindex $tapcal::devices::drains 0] 0 $dis_w]
    set overlap [tapcal::devices::overlap $corner nfet [dict get $sizes dis_l] $dis_w]
    set reset [expr {$dis_w * ($overlap * $vdd + 0.5 * ([dict get $on cgg] - 2.0 * $overlap) * ($vdd - [dict get $on vth]))}]
    set steer_w [dict get $sizes steer_w]
    set coupled [expr {$steer_w * [tapcal::devices::edge_overlap $corner pfet $steer_w] * $vdd}]
    set channel [steer_channel $spec $sizes $corner $point]
    set capacitance [capacitance $sizes $corner]
    if {$delay eq ""} {
        set delay [drive_delay $spec $sizes $corner]
    }
    return [expr {(0.5 * $channel - $reset - $coupled) / $capacitance - [dict get $point current] / $capacitance * $delay}]
}

# Time from the bench's run input crossing half the supply to the ramp switch's NAND output
# crossing it, by stepping the output node through the input's edge. The series NMOS whose
# gate is high is taken as a linear conductance, and each device stands at its own width.
# The load is the gates that the output drives and the drain overlaps of the NAND, those of
# the switching devices twice for the Miller effect.
proc drive_delay {spec sizes corner} {
    variable delay_step
    set vdd [dict get $corner vdd]
    set length [dict get $sizes inv_l]
    set pw [dict get $sizes inv_pw]
    set nw [dict get $sizes inv_nw]
    set edge [dict get $spec edge_time]
    set low [lindex $tapcal::devices::drains 0]
    set high [lindex $tapcal::devices::drains end]

    set steer_w [dict get $sizes steer_w]
    set steer_l [dict get $sizes steer_l]
    set node [dict get [predict $spec $sizes $corner 1.0] steer_node]
    set steer_on [tapcal::devices::at_vgs $corner pfet $steer_l $node {} {} $steer_w]
    set steer_off [tapcal::devices::at_vgs $corner pfet $steer_l 0.0 {} {} $steer_w]
    set gate_p [tapcal::devices::at_vgs $corner pfet $length [expr {$vdd / 2}] {} {} $pw]
    set gate_n [tapcal::devices::at_vgs $corner nfet $length [expr {$vdd / 2}] {} {} $nw]
    set overlap_p [expr {$pw * [tapcal::devices::edge_overlap $corner pfet $pw]}]
    set overlap_n [expr {$nw * [tapcal::devices::edge_overlap $corner nfet $nw]}]
    set load [expr {$steer_w * ([dict get $steer_on cgg] + [dict get $steer_off cgg]) / 2
        + $pw * [dict get $gate_p cgg] + $nw * [dict get $gate_n cgg] + 3 * $overlap_p + 2 * $overlap_n}]
    set conductance [expr {[tapcal::devices::current_at $corner nfet $length $vdd $low 0 $nw] / $low}]

    set output $vdd
    set time 0.0
    set steps 0
    while {$output > $vdd / 2} {
        if {[incr steps] > 10000} {
            tapcal::fail "the drive of the ramp switch does not switch within [expr {10000 * $delay_step * 1e9}] ns at [dict get $corner label]"
        }
        set input [expr {min($vdd, $vdd * $time / $edge)}]
        set drain [expr {$vdd - $output}]
        set pull_up [tapcal::devices::current_at $corner pfet $length [expr {$vdd - $input}] [expr {min(max($drain, $low), $high)}] 0 $pw]
        if {$drain < $low} {
            set pull_up [expr {$pull_up * $drain / $low}]
        }
        set pull_down 0.0
        if {$input > $low} {
            set bottom 0.0
            set top [expr {min($output, $input)}]
            for {set index 0} {$index < 16} {incr index} {
                set middle [expr {($bottom + $top) / 2}]
                set upper [tapcal::devices::current_at $corner nfet $length [expr {$input - $middle}] \
                    [expr {min(max($output - $middle, $low), $high)}] [expr {min($middle, $high)}] $nw]
                if {$upper > $conductance * $middle} {
                    set bottom $middle
                } else {
                    set top $middle
                }
            }
            set pull_down [expr {$conductance * $middle}]
        }
        set output [expr {$output + ($pull_up - $pull_down) * $delay_step / $load}]
        set time [expr {$time + $delay_step}]
    }
    return [expr {$time - $edge / 2}]
}

# Channel charge of a conducting steering switch, gate at ground and source at the node
proc steer_channel {spec sizes corner point} {
    set width [dict get $sizes steer_w]
    set length [dict get $sizes steer_l]
    set node [dict get $point steer_node]
    set vdd [dict get $corner vdd]
    set drain [expr {max($node - [dict get $spec vref], [lindex $tapcal::devices::drains 0])}]
    set on [tapcal::devices::biased $corner pfet $length [expr {[dict get $point current] / $width}] $drain [expr {$vdd - $node}] $width]
    set overlap [tapcal::devices::overlap $corner pfet $length $width]
    return [expr {$width * max(0.0, [dict get $on cgg] - 2.0 * $overlap) * max(0.0, $node - [dict get $on vth])}]
}

proc capacitance {sizes corner} {
    return [tapcal::kit::mim_capacitance [tapcal::kit::mim_side [dict get $sizes c_slave]] [dict get $corner cap]]
}

# Parts of the slave's end voltage against the master's that differ between the two, each
# with its device, its sensitivity (% of the ramp per V of threshold) and one sigma of that
# threshold in the kit's mismatch model. The capacitor has no device and gives its sigma (%)
# directly. The sense switch is held open in core, so it has no part here.
proc mismatch_terms {spec sizes corner} {
    set point [predict $spec $sizes $corner 1.0]
    set charge [expr {[capacitance $sizes $corner] * [dict get $spec vref]}]
    set side [tapcal::kit::mim_side [dict get $sizes c_slave]]
    set edge [dict get [tapcal::kit::mim [dict get $corner cap]] edge]
    set terms [dict create capacitor [dict create sigma [expr {100.0 * [dict get [tapcal::kit::matching] cap] / ($side + $edge)}]]]

    # The conducting steering switch holds the cascode drain one source-gate voltage above its
    # grounded gate, so the node follows its threshold. The node's capacitance takes that charge
    # from the ramp at the start edge and gives it to the dump node at the stop edge.
    set width [dict get $sizes steer_w]
    set length [dict get $sizes steer_l]
    dict set terms steering [dict create cell source device XP4 \
        sensitivity [expr {100.0 * [steer_node_capacitance $spec $sizes $corner $point] / $charge}] \
        vth_sigma [tapcal::kit::vth_sigma pfet $width $length]]

    # Each input device of a ramp's NAND switches it where the bench's input edge crosses its
    # threshold, so a threshold step moves one edge by the edge time per supply volt.
    set moved [expr {100.0 * [dict get $point current] * [dict get $spec edge_time] / [dict get $corner vdd] / $charge}]
    dict set terms driver_p [dict create cell source device XP7 sensitivity $moved \
        vth_sigma [tapcal::kit::vth_sigma pfet [dict get $sizes inv_pw] [dict get $sizes inv_l]]]
    dict set terms driver_n [dict create cell source device XN7 sensitivity $moved \
        vth_sigma [tapcal::kit::vth_sigma nfet [dict get $sizes inv_nw] [dict get $sizes inv_l]]]

    # Half the discharge switch's channel goes to the ramp as it opens, and the channel's charge
    # follows the threshold. Its capacitance is the gate capacitance gained from off to on.
    set width [dict get $sizes dis_w]
    set length [dict get $sizes dis_l]
    set vdd [dict get $corner vdd]
    set on [tapcal::devices::at_vgs $corner nfet $length $vdd [lindex $tapcal::devices::drains 0] 0 $width]
    set off [tapcal::devices::at_vgs $corner nfet $length 0.0 {} {} $width]
    set channel [expr {$width * ([dict get $on cgg] - [dict get $off cgg])}]
    dict set terms reset [dict create cell ramp_m device XN1 sensitivity [expr {100.0 * 0.5 * $channel / $charge}] \
        vth_sigma [tapcal::kit::vth_sigma nfet $width $length]]

    dict for {name term} $terms {
        if {$name ne "capacitor"} {
            dict set terms $name sigma [expr {[dict get $term sensitivity] * [dict get $term vth_sigma]}]
        }
    }
    return $terms
}

# Cascode drain: the cascode's drain overlap, the source overlaps of the two open switches, and
# the conducting switch's gate capacitance less its drain overlap
proc steer_node_capacitance {spec sizes corner point} {
    set width [dict get $sizes steer_w]
    set node [dict get $point steer_node]
    set drain [expr {max($node - [dict get $spec vref], [lindex $tapcal::devices::drains 0])}]
    set on [tapcal::devices::biased $corner pfet [dict get $sizes steer_l] [expr {[dict get $point current] / $width}] \
        $drain [expr {[dict get $corner vdd] - $node}] $width]
    set overlap [tapcal::devices::edge_overlap $corner pfet $width]
    set cascode [expr {[dict get $sizes casc_w] * [tapcal::devices::edge_overlap $corner pfet [dict get $sizes casc_w]]}]
    return [expr {$cascode + 2.0 * $width * $overlap + $width * ([dict get $on cgg] - $overlap)}]
}

# One sigma (%) of the slave's end voltage against the master's: every part twice, once for each
# ramp, in power
proc mismatch {spec sizes corner} {
    set sum 0.0
    dict for {name term} [mismatch_terms $spec $sizes $corner] {
        set sum [expr {$sum + [dict get $term sigma] ** 2}]
    }
    return [expr {sqrt(2.0 * $sum)}]
}

# A bow of the ramp from the output conductance g of a source of current I: the
# quadratic part of the ramp over the fit window from 10 to 90% of full scale lies at
# most 0.8^2 / 12 g FS / I from the best line. The cascode and the conducting steering
# switch each divide the conductance below them by their own gain.
proc bow {spec point} {
    set output [expr {[dict get $point gds_source] * [dict get $point gds_casc] / [dict get $point gm_casc]
        * [dict get $point gds_steer] / [dict get $point gm_steer]}]
    return [expr {100.0 * 0.64 / 12.0 * $output * [dict get $spec vref] / [dict get $point current]}]
}

proc predictions {spec sizes corner ratios} {
    set rows {}
    set capacitance [capacitance $sizes $corner]
    set delay [drive_delay $spec $sizes $corner]
    foreach ratio $ratios {
        set point [predict $spec $sizes $corner $ratio]
        dict set point slope [expr {[dict get $point current] / $capacitance}]
        dict set point pedestal [pedestal $spec $sizes $corner $point $delay]
        dict set point inl [bow $spec $point]
        set reset [tapcal::noise::reset $capacitance [dict get $corner temp]]
        dict set point vout_rms [expr {hypot([dict get $point noise], $reset)}]
        lappend rows $ratio $point
    }
    return $rows
}

# The CI corners and the headroom corner, each with a label for its runs and rows
proc corners {spec} {
    set result {}
    foreach corner [tapcal::kit::ci_corners] {
        dict set corner label [dict get $corner name]
        dict set corner ci 1
        lappend result $corner
    }
    set corner [headroom_corner $spec]
    dict set corner label [dict get $corner name]_[string map {. v} [dict get $corner vdd]]
    dict set corner ci 0
    lappend result $corner
    return $result
}

# Noise power density of the source's own devices in each plot of a noise run
proc source_noise {file count} {
    variable source_devices
    set plots [tapcal::noise::read_raw $file]
    if {[llength $plots] != $count} {
        tapcal::fail "[tapcal::relative $file]: [llength $plots] noise plots, not $count"
    }
    set result {}
    foreach plot $plots {
        set values [dict get $plot values]
        if {![dict exists $values frequency]} {
            tapcal::fail "[tapcal::relative $file]: a plot has no frequency"
        }
        set frequencies [dict get $values frequency]
        set psd [lrepeat [llength $frequencies] 0.0]
        set devices 0
        foreach name [dict get $plot variables] {
            if {[string match onoise.m.xsource.* $name]} {
                set psd [lmap a $psd b [dict get $values $name] {expr {$a + $b * $b}}]
                incr devices
            }
        }
        if {$devices != $source_devices} {
            tapcal::fail "[tapcal::relative $file]: $devices devices of the source in a plot, not $source_devices"
        }
        lappend result [list $frequencies $psd]
    }
    return $result
}

proc check {spec sizes} {
    variable ratios
    variable figures
    variable seeds
    variable threshold_shifts
    variable spectrum_points
    variable notes
    tapcal::check::set_bound full_scale [dict get $spec src_noise]
    tapcal::check::set_bound settle [expr {6 * [dict get $spec tclk]}]
    tapcal::check::set_bound settled [dict get $spec settled_limit]
    tapcal::check::set_bound droop [dict get $spec droop_limit]
    tapcal::check::set_floor gain_floor [dict get $spec g_low]
    tapcal::check::set_bound gain_ceiling [dict get $spec g_high]
    tapcal::check::set_floor gain_db_floor [dict get $spec b_gain_floor]
    tapcal::check::set_bound lag_limit [dict get $spec b_tau_limit]
    tapcal::check::set_floor phase_floor [dict get $spec b_pm_floor]
    tapcal::check::set_bound follow [dict get $spec b_error_limit]
    foreach cell {source ramp_m ramp_s core trim integrator buffer_s buffer_open} {
        if {![file isfile [tapcal::path build netlist $cell.spice]]} {
            tapcal::fail "build/netlist/$cell.spice: no netlist; run tapcal netlist first"
        }
    }
    set period [expr {[dict get $spec count] * [dict get $spec tclk]}]

    # operating point, noise, ramp and master-then-slave runs at each corner, and the
    # master-then-slave run over fixed seeds of the kit's mismatch at tt
    set jobs {}
    foreach corner [corners $spec] {
        set label [dict get $corner label]
        set header [tapcal::kit::header $corner]
        set calibrated($label) [format %.4f [calibrated_ratio $spec $sizes $corner]]
        lappend jobs check_op_$label [tapcal::ngspice::deck [tapcal::path benches source_op.sp] $header]
        set deck [tapcal::ngspice::deck [tapcal::path benches source_noise.sp] $header]
        lappend jobs check_noise_$label [string map [list {$CALIBRATED} $calibrated($label)] $deck]
        lappend jobs check_bench_$label [tapcal::ngspice::deck [tapcal::path benches noise.sp] $header]
        lappend jobs check_ramp_$label [tapcal::ngspice::deck [tapcal::path benches ramp.sp] $header]
        lappend jobs check_core_$label [tapcal::ngspice::deck [tapcal::path benches core_ramp.sp] $header]
        lappend jobs check_settle_$label [tapcal::ngspice::deck [tapcal::path benches trim_settle.sp] $header]
    }
    set typical [tapcal::kit::corner tt]
    for {set seed 1} {$seed <= $seeds} {incr seed} {
        lappend jobs check_seed_$seed [tapcal::ngspice::deck [tapcal::path benches core_ramp.sp] [tapcal::kit::header $typical $seed]]
    }
    set terms [mismatch_terms $spec $sizes $typical]
    dict for {name term} $terms {
        if {[dict exists $term device]} {
            foreach shift $threshold_shifts {
                lappend jobs check_threshold_${name}_[expr {$shift > 0 ? "up" : "down"}] \
                    [tapcal::check::moved_gate_deck [tapcal::path benches core_ramp.sp] [tapcal::kit::header $typical] \
                        [dict get $term cell] [dict get $term device] $shift]
            }
        }
    }
    lappend jobs {*}[loop_jobs $spec $sizes [corners $spec]]
    lappend jobs {*}[buffer_jobs $spec $sizes [corners $spec]]
    set logs [tapcal::ngspice::batch $jobs]

    set rows {}
    foreach corner [corners $spec] {
        set label [dict get $corner label]
        set noise_ratios [list {*}$ratios $calibrated($label)]
        set predicted [predictions $spec $sizes $corner $noise_ratios]
        set wanted {}
        foreach index {0 1 2} {
            foreach figure [dict keys $figures] {
                lappend wanted ${figure}_$index
            }
        }
        set simulated [tapcal::ngspice::values [dict get $logs check_op_$label] build/runs/check_op_$label/run.log $wanted]
        set spectra [source_noise [tapcal::path build runs check_noise_$label noise.raw] [llength $noise_ratios]]
        set capacitance [capacitance $sizes $corner]
        foreach ratio $ratios index {0 1 2} tag {0p72 1p00 1p45} {
            foreach {figure kind} $figures {
                set value [dict get $predicted $ratio $figure]
                if {$value eq ""} {
                    continue
                }
                lappend rows [tapcal::check::row $label $figure $kind $ratio $value [lindex [dict get $simulated ${figure}_$index] 0]]
            }
            set file [tapcal::path build runs check_ramp_$label ramp_$tag.dat]
            lassign [tapcal::measure::read_waves $file] time run ramp
            set ramp [tapcal::measure::ramp $time $run $ramp [dict get $spec vref] [tapcal::relative $file]]
            lappend rows [tapcal::check::row $label slope slope $ratio [expr {[dict get $predicted $ratio slope] * 1e-6}] [dict get $ramp slope_v_per_us]]
            lappend rows [tapcal::check::row $label pedestal pedestal $ratio [dict get $predicted $ratio pedestal] [expr {[dict get $ramp pedestal_mv] * 1e-3}]]
            lappend rows [tapcal::check::row $label inl inl $ratio [dict get $predicted $ratio inl] [dict get $ramp inl_pct]]
        }

        # noise at the three currents and at the one that calibrates this corner
        foreach ratio $noise_ratios spectrum $spectra {
            lassign $spectrum frequencies psd
            set noise($ratio) [tapcal::noise::endpoint $frequencies $psd $period $capacitance]
            lappend rows [tapcal::check::row $label noise noise $ratio [dict get $predicted $ratio noise] $noise($ratio)]
        }
        if {[dict get $corner ci]} {
            lappend rows [tapcal::check::row $label full_scale full_scale $calibrated($label) {} $noise($calibrated($label))]
        }
        array unset noise

        # the current's density at three frequencies, and the noise bench's figure with the reset
        foreach ratio $ratios spectrum [lrange $spectra 0 2] {
            lassign $spectrum frequencies psd
            set point [dict get $predicted $ratio]
            foreach {figure frequency} $spectrum_points {
                set value [tapcal::noise::at $tapcal::devices::noise_frequencies [dict get $point psd] $frequency]
                lappend rows [tapcal::check::row $label $figure psd $ratio $value [tapcal::noise::at $frequencies $psd $frequency]]
            }
        }
        set folder [tapcal::path build runs check_bench_$label]
        set bench [tapcal::noise::bench [file join $folder run.log] [file join $folder noise.raw] $period]
        if {[llength $bench] != [llength $ratios]} {
            tapcal::fail "build/runs/check_bench_$label: [llength $bench] noise plots, not [llength $ratios]"
        }
        foreach ratio $ratios result $bench {
            lappend rows [tapcal::check::row $label vout_rms noise $ratio [dict get $predicted $ratio vout_rms] [dict get $result total]]
        }

        # master then slave with the same current, and the mean of both orders
        set values [tapcal::ngspice::values [dict get $logs check_core_$label] build/runs/check_core_$label/run.log {match_pct asymmetry_pct}]
        lappend rows [tapcal::check::row $label master_slave match 1.0 {} [lindex [dict get $values match_pct] 0]]
        lappend rows [tapcal::check::row $label asymmetry match 1.0 {} [lindex [dict get $values asymmetry_pct] 0]]

        # the trim device's gate after a step across the calibrating range, either way
        set values [tapcal::ngspice::values [dict get $logs check_settle_$label] build/runs/check_settle_$label/run.log {settle_up_s settle_down_s}]
        foreach direction {up down} {
            lappend rows [tapcal::check::row $label trim_settle_$direction settle 1.0 {} [lindex [dict get $values settle_${direction}_s] 0]]
        }
    }

    # saturation at the headroom corner, top of the range
    set label [dict get [lindex [corners $spec] end] label]
    set simulated [tapcal::ngspice::values [dict get $logs check_op_$label] build/runs/check_op_$label/run.log {margin_fix_2 margin_trim_2 margin_casc_2}]
    foreach figure {margin_fix margin_trim margin_casc} {
        lappend rows [tapcal::check::row $label $figure saturation [lindex $ratios end] {} [lindex [dict get $simulated ${figure}_2] 0]]
    }

    # each switching part's sensitivity to its threshold, from a gate moved either way
    dict for {name term} $terms {
        if {![dict exists $term device]} {
            continue
        }
        set slopes {}
        foreach figure {match_pct reverse_pct} {
            set ends {}
            foreach direction {up down} {
                set job check_threshold_${name}_$direction
                lappend ends [lindex [dict get [tapcal::ngspice::values [dict get $logs $job] build/runs/$job/run.log $figure] $figure] 0]
            }
            lappend slopes [expr {abs([lindex $ends 0] - [lindex $ends 1]) / ([lindex $threshold_shifts 0] - [lindex $threshold_shifts 1])}]
        }
        lappend rows [tapcal::check::row tt threshold_$name threshold 1.0 [dict get $term sensitivity] [expr {([lindex $slopes 0] + [lindex $slopes 1]) / 2}]]
    }

    # kit Monte Carlo of master against slave, both orders
    set orders {}
    for {set seed 1} {$seed <= $seeds} {incr seed} {
        set job check_seed_$seed
        set values [tapcal::ngspice::values [dict get $logs $job] build/runs/$job/run.log {match_pct reverse_pct}]
        dict lappend orders match [lindex [dict get $values match_pct] 0]
        dict lappend orders reverse [lindex [dict get $values reverse_pct] 0]
    }
    set sigma [tapcal::check::pooled_deviation [dict values $orders]]
    lappend rows [tapcal::check::row tt mismatch_sigma sigma 1.0 [mismatch $spec $sizes $typical] $sigma]
    lassign [loop_rows $spec $sizes [corners $spec] $logs] loop after
    lappend rows {*}$loop
    lappend rows {*}[buffer_rows $spec $sizes [corners $spec] $logs]
    lappend after "master against slave over $seeds seeds of the kit's mismatch at tt, both orders: sigma [format %.4f $sigma]%\
        simulated, [format %.4f [mismatch $spec $sizes $typical]]% predicted from the capacitors and switches"
    return [list $rows $notes $after]
}



# Sizing, predictions and checks of the ramp buffers, buffer_s and its twin buffer_m

# What the buffers read of spec.tcl, and the range of each
proc buffer_spec_settings {} {
    return {
        b_cload         {range 0.1e-12 10e-12}
        b_cc            {range 0.05e-12 2e-12}
        b_tau_limit     {range 1e-9 1e-6}
        b_tau_target    {range 1e-9 1e-6}
        b_pole_ratio    {range 0.5 10}
        b_unit_w        {range 0.42 20}
        b_unit_l        table
        b_diode_m       {integer 1 16}
        b_pair_l        {range 0.35 10}
        b_pair_w        {range 0.42 50}
        b_sink_l        table
        b_sink_gmid     {range 3 25}
        b_casc_l        table
        b_casc_gmid     {range 3 25}
        b_ncb_l         table
        b_ncb_w         {range 0.42 20}
        b_out_l         table
        b_out_gmid      {range 3 30}
        b_fold_share    {range 0.1 2}
        b_gain_floor    {range 1 200}
        b_error_limit   {range 1e-6 1e-2}
        b_low_in        {range 0 0.5}
        b_high_in       {range 0.5 1.5}
        b_top_in        {range 0.5 1.5}
        b_floor_out     {range 0 0.5}
        b_pm_floor      {range 10 90}
    }
}

proc buffer_size_settings {} {
    set result {}
    foreach key {b_unit_w b_pair_w b_sink_w b_casc_w b_ncb_w b_out_w} {
        dict set result $key {range 0.42 200}
    }
    foreach key {b_unit_l b_pair_l b_sink_l b_casc_l b_ncb_l b_out_l} {
        dict set result $key {range 0.15 100}
    }
    foreach key {b_diode_m b_ref_m b_tail_m b_pair_m b_sink_m b_fold_m b_out_m b_load_m} {
        dict set result $key {integer 1 200}
    }
    dict set result b_rz_l {range 1 1000}
    dict set result b_cc {range 0.05e-12 2e-12}
    return $result
}

# Drain current of every branch, from the finger that feeds the PMOS diode. The other
# PMOS devices are copies of one diode unit.
proc buffer_currents {spec sizes corner} {
    set gate [mirror_gate $spec $sizes $corner 1.0]
    set finger [finger_current $spec $sizes $corner $gate]
    set unit [expr {$finger / [dict get $sizes b_diode_m]}]
    set result [dict create finger $finger unit $unit]
    foreach {name key} {tail b_tail_m fold b_fold_m reference b_ref_m output b_load_m} {
        dict set result $name [expr {[dict get $sizes $key] * $unit}]
    }
    dict set result supply [expr {$finger + [dict get $result reference] + [dict get $result tail] \
        + 2 * [dict get $result fold] + [dict get $result output]}]
    return $result
}

# gm of one side of the lvt pair at half the tail, its sources a Vsg above a mid-scale input
proc buffer_pair_gm {spec sizes corner tail} {
    set width [expr {[dict get $sizes b_pair_w] * [dict get $sizes b_pair_m]}]
    set input [expr {[dict get $spec vref] / 2}]
    set finger [dict get $sizes b_pair_w]
    set point [tapcal::devices::biased $corner pfet_lvt [dict get $sizes b_pair_l] [expr {$tail / 2 / $width}] \
        [clamp_drain 0.45] 0 $finger]
    set point [tapcal::devices::biased $corner pfet_lvt [dict get $sizes b_pair_l] [expr {$tail / 2 / $width}] \
        [clamp_drain [expr {$input + [dict get $point vgs] - 0.2}]] [clamp_drain [expr {[dict get $corner vdd] - $input - [dict get $point vgs]}]] $finger]
    return [expr {[dict get $point gm] * $width}]
}

# Operating point of the output device and its PMOS load at a mid-scale output, with the
# load's gate capacitance standing for the drains' on the output
proc buffer_output {spec sizes corner current} {
    set vdd [dict get $corner vdd]
    set output [expr {[dict get $spec vref] / 2}]
    set width [expr {[dict get $sizes b_out_w] * [dict get $sizes b_out_m]}]
    set device [tapcal::devices::biased $corner nfet [dict get $sizes b_out_l] [expr {$current / $width}] \
        [clamp_drain $output] 0 [dict get $sizes b_out_w]]
    set load_width [expr {[dict get $sizes b_unit_w] * [dict get $sizes b_load_m]}]
    set load [tapcal::devices::biased $corner pfet [dict get $sizes b_unit_l] [expr {$current / $load_width}] \
        [clamp_drain [expr {$vdd - $output}]] 0 [dict get $sizes b_unit_w]]
    return [dict create gm [expr {[dict get $device gm] * $width}] \
        gds [expr {[dict get $device gds] * $width + [dict get $load gds] * $load_width}] \
        cgg [expr {[dict get $device cgg] * $width}] vgs [dict get $device vgs] \
        c_out [expr {[dict get $load cgg] * $load_width}]]
}

# Phase margin of the two-stage loop: the dominant pole, the output pole split by the
# Miller capacitor, the zero of the series resistor and the pole of that resistor with the
# first stage's node
proc buffer_phase_margin {gain gm_first gm_output cc rz c_first c_load} {
    set p1 [expr {$gm_first / $cc / $gain}]
    set p2 [expr {$gm_output * $cc / ($c_first * $c_load + $cc * ($c_first + $c_load))}]
    set p3 [expr {1.0 / ($rz * $c_first)}]
    set zero [expr {$rz - 1.0 / $gm_output}]
    set low [expr {log($p1)}]
    set high [expr {log(1e12)}]
    for {set step 0} {$step < 80} {incr step} {
        set middle [expr {($low + $high) / 2}]
        set omega [expr {exp($middle)}]
        set magnitude [expr {$gain * sqrt(1 + ($omega * $cc * $zero) ** 2) \
            / sqrt((1 + ($omega / $p1) ** 2) * (1 + ($omega / $p2) ** 2) * (1 + ($omega / $p3) ** 2))}]
        if {$magnitude > 1} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set omega [expr {exp($low)}]
    set phase [expr {-atan($omega / $p1) - atan($omega / $p2) - atan($omega / $p3) + atan($omega * $cc * $zero)}]
    return [expr {180 + $phase * 180 / acos(-1)}]
}

# Predicted figures of a buffer at a corner: currents, gain, the lag of a ramp (the time
# constant of the loop's low-frequency slope) and the phase margin with and without the load
proc buffer_predict {spec sizes corner} {
    set currents [buffer_currents $spec $sizes $corner]
    set vdd [dict get $corner vdd]
    set gm_first [buffer_pair_gm $spec $sizes $corner [dict get $currents tail]]
    set cc [tapcal::kit::mim_capacitance [tapcal::kit::mim_side [dict get $sizes b_cc]] [dict get $corner cap]]

    # first stage: the source into d2 against the cascoded sink
    set unit_width [expr {[dict get $sizes b_unit_w] * [dict get $sizes b_fold_m]}]
    set fold [dict get $currents fold]
    set source [tapcal::devices::biased $corner pfet [dict get $sizes b_unit_l] [expr {$fold / $unit_width}] \
        [clamp_drain [expr {$vdd - 0.5}]] 0 [dict get $sizes b_unit_w]]
    set sink_width [expr {[dict get $sizes b_sink_w] * [dict get $sizes b_sink_m]}]
    set sink [tapcal::devices::biased $corner nfet [dict get $sizes b_sink_l] \
        [expr {($fold + [dict get $currents tail] / 2) / $sink_width}] [clamp_drain 0.2] 0 [dict get $sizes b_sink_w]]
    set cascode [tapcal::devices::biased $corner nfet [dict get $sizes b_casc_l] [expr {$fold / [dict get $sizes b_casc_w]}] \
        [clamp_drain 0.3] [clamp_drain 0.2] [dict get $sizes b_casc_w]]
    set gds_down [expr {[dict get $sink gds] * $sink_width * [dict get $cascode gds] / [dict get $cascode gm]}]
    set gds_first [expr {[dict get $source gds] * $unit_width + $gds_down}]

    # the sink's own conductance at the folding node takes a share of the pair's current
    # before the cascode passes it on
    set passed [expr {[dict get $cascode gm] * [dict get $sizes b_casc_w]}]
    set gm_first [expr {$gm_first * $passed / ($passed + [dict get $sink gds] * $sink_width)}]

    set output [buffer_output $spec $sizes $corner [dict get $currents output]]
    set gain [expr {$gm_first / $gds_first * [dict get $output gm] / [dict get $output gds]}]
    set rz [tapcal::kit::xhigh_resistance $corner [dict get $sizes b_rz_l]]
    set c_first [expr {[dict get $output cgg] + [dict get $source cgg] * $unit_width}]
    set c_load [dict get $spec b_cload]
    set c_out [dict get $output c_out]
    return [dict create supply [dict get $currents supply] gm_first $gm_first gm_output [dict get $output gm] \
        gain_db [expr {20 * log10($gain)}] tau [expr {$cc / $gm_first}] rz $rz \
        pm_loaded [buffer_phase_margin $gain $gm_first [dict get $output gm] $cc $rz $c_first [expr {$c_load + $c_out}]] \
        pm_bare [buffer_phase_margin $gain $gm_first [dict get $output gm] $cc $rz $c_first $c_out] \
        error [expr {([dict get $spec b_high_in] - [dict get $spec b_low_in]) / 2 / $gain}]]
}

# Sizes of the buffers. The tail is the least number of units that holds the lag within
# its target at every CI corner, and the output stage puts its pole at b_pole_ratio times
# the loop's unity-gain frequency at tt, with the resistor's zero on that pole.
proc buffer_sizes {spec sizes corner} {
    foreach key {b_unit_w b_unit_l b_diode_m b_pair_w b_pair_l b_sink_l b_casc_l b_ncb_w b_ncb_l b_out_l b_cc} {
        dict set sizes $key [dict get $spec $key]
    }
    dict set sizes b_pair_m 2
    dict set sizes b_sink_m 2
    dict set sizes b_out_m 4

    # tail from the slowest corner's lag, before the branches that it sets
    foreach key {b_fold_m b_ref_m b_load_m} {
        dict set sizes $key 1
    }
    set count 1
    foreach check [tapcal::kit::ci_corners] {
        set cc [tapcal::kit::mim_capacitance [tapcal::kit::mim_side [dict get $spec b_cc]] [dict get $check cap]]
        for {} {$count <= 64} {incr count} {
            dict set sizes b_tail_m $count
            set tail [dict get [buffer_currents $spec $sizes $check] tail]
            if {$cc / [buffer_pair_gm $spec $sizes $check $tail] <= [dict get $spec b_tau_target]} {
                break
            }
        }
    }
    if {$count > 64} {
        tapcal::fail "no tail of 64 units or fewer gives a buffer lag of [dict get $spec b_tau_target] s"
    }
    set currents [buffer_currents $spec $sizes $corner]
    set unit [dict get $currents unit]
    set tail [dict get $currents tail]
    dict set sizes b_fold_m [expr {max(1, int(round([dict get $spec b_fold_share] * $count)))}]
    dict set sizes b_ref_m [dict get $sizes b_fold_m]
    set fold [expr {[dict get $sizes b_fold_m] * $unit}]

    # folding sinks and cascodes
    set sink [width_at_gmid $corner nfet [dict get $spec b_sink_l] [dict get $spec b_sink_gmid] [expr {$fold + $tail / 2}]]
    dict set sizes b_sink_w [tapcal::on_grid [expr {max(0.42, $sink / 2)}]]
    dict set sizes b_casc_w [width_at_gmid $corner nfet [dict get $spec b_casc_l] [dict get $spec b_casc_gmid] $fold]

    # output stage and compensation
    set cc [tapcal::kit::mim_capacitance [tapcal::kit::mim_side [dict get $spec b_cc]] [dict get $corner cap]]
    set gm_first [buffer_pair_gm $spec $sizes $corner $tail]
    set gm_output [expr {[dict get $spec b_pole_ratio] * $gm_first / $cc * [dict get $spec b_cload]}]
    set output [expr {$gm_output / [dict get $spec b_out_gmid]}]
    dict set sizes b_load_m [expr {max(1, int(ceil($output / $unit)))}]
    set output [expr {[dict get $sizes b_load_m] * $unit}]
    set width [width_at_gmid $corner nfet [dict get $spec b_out_l] [dict get $spec b_out_gmid] $output]
    dict set sizes b_out_w [tapcal::on_grid [expr {max(0.42, $width / [dict get $sizes b_out_m])}]]
    set gm_output [dict get [buffer_output $spec $sizes $corner $output] gm]
    set rz [expr {(1 + [dict get $spec b_cload] / $cc) / $gm_output}]
    dict set sizes b_rz_l [format %.2f [tapcal::kit::xhigh_length $corner $rz]]
    return $sizes
}

proc buffer_report {spec sizes} {
    puts "predicted buffer figures with [format %g [expr {[dict get $spec b_cload] * 1e12}]] pF, per CI corner"
    puts [format "%-8s %9s %9s %9s %9s %9s %9s %9s" corner "gain(dB)" "lag(ns)" "pm(deg)" "pm_bare" "I(uA)" "Rz(k)" "error(uV)"]
    foreach corner [tapcal::kit::ci_corners] {
        set point [buffer_predict $spec $sizes $corner]
        puts [format "%-8s %9.1f %9.1f %9.1f %9.1f %9.2f %9.1f %9.2f" [dict get $corner name] [dict get $point gain_db] \
            [expr {[dict get $point tau] * 1e9}] [dict get $point pm_loaded] [dict get $point pm_bare] \
            [expr {[dict get $point supply] * 1e6}] [expr {[dict get $point rz] / 1e3}] [expr {[dict get $point error] * 1e6}]]
    }
}

# The predicted figures that a size must meet at every CI corner
proc buffer_limits {spec sizes} {
    foreach corner [tapcal::kit::ci_corners] {
        set point [buffer_predict $spec $sizes $corner]
        set name [dict get $corner name]
        if {[dict get $point tau] > [dict get $spec b_tau_limit]} {
            tapcal::fail "the buffer's lag at $name would be [format %.1f [expr {[dict get $point tau] * 1e9}]] ns; nothing written"
        }
        if {[dict get $point gain_db] < [dict get $spec b_gain_floor]} {
            tapcal::fail "the buffer's gain at $name would be [format %.1f [dict get $point gain_db]] dB; nothing written"
        }
        foreach key {pm_loaded pm_bare} {
            if {[dict get $point $key] < [dict get $spec b_pm_floor]} {
                tapcal::fail "the buffer's phase margin ($key) at $name would be [format %.1f [dict get $point $key]] degrees; nothing written"
            }
        }
    }
}

proc buffer_jobs {spec sizes corners} {
    set jobs {}
    foreach corner $corners {
        set label [dict get $corner label]
        lappend jobs check_buffer_$label [tapcal::ngspice::deck [tapcal::path benches buffer.sp] [tapcal::kit::header $corner]]
    }
    return $jobs
}

# Rows of the buffers at each CI corner, and the input's top at the headroom corner
proc buffer_rows {spec sizes corners logs} {
    set rows {}
    set names {supply_current follow_error floor_error top_error gain_db lag pm_loaded pm_bare}
    foreach corner $corners {
        set label [dict get $corner label]
        set simulated [run_values $logs check_buffer_$label $names]
        if {![dict get $corner ci]} {
            lappend rows [tapcal::check::row $label buffer_top follow [dict get $spec b_top_in] {} [dict get $simulated top_error]]
            continue
        }
        set predicted [buffer_predict $spec $sizes $corner]
        lappend rows [tapcal::check::row $label buffer_supply supply 1.0 [dict get $predicted supply] [dict get $simulated supply_current]]
        lappend rows [tapcal::check::row $label buffer_gain gain_db 1.0 [dict get $predicted gain_db] [dict get $simulated gain_db]]
        lappend rows [tapcal::check::row $label buffer_gain_floor gain_db_floor 1.0 {} [dict get $simulated gain_db]]
        lappend rows [tapcal::check::row $label buffer_lag lag 1.0 [dict get $predicted tau] [dict get $simulated lag]]
        lappend rows [tapcal::check::row $label buffer_lag_limit lag_limit 1.0 {} [dict get $simulated lag]]
        lappend rows [tapcal::check::row $label buffer_pm phase 1.0 [dict get $predicted pm_loaded] [dict get $simulated pm_loaded]]
        foreach load {loaded bare} {
            lappend rows [tapcal::check::row $label buffer_pm_$load phase_floor 1.0 {} [dict get $simulated pm_$load]]
        }
        lappend rows [tapcal::check::row $label buffer_error follow 1.0 {} [dict get $simulated follow_error]]
        lappend rows [tapcal::check::row $label buffer_floor follow [dict get $spec b_floor_out] {} [dict get $simulated floor_error]]
    }
    return $rows
}

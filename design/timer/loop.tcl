# Sizing and predictions of the loop cells: the trim path and the integrator

# What the loop cells read of spec.tcl, and the range of each
proc loop_spec_settings {} {
    return {
        ibias           {range 0.1e-6 10e-6}
        loop_gain       {range 0.3 1.5}
        c_int           {range 0.5e-12 10e-12}
        c_az            {range 0.1e-12 5e-12}
        mir_l           table
        mir_gmid        {range 5 25}
        finger_w        {range 0.42 20}
        finger_l        table
        pair_l          table
        pair_gmid       {range 5 25}
        gm_l            table
        gm_gmid         {range 5 25}
        transfer_taus   {range 0.5 6}
        aux_ratio       {range 0.05 1}
        load_l          table
        load_gmid       {range 3 25}
        follow_current  {range 0.1e-6 10e-6}
        fol_l           table
        fol_gmid        {range 5 25}
        folp_l          table
        sense_w         {range 0.42 20}
        sense_pw        {range 0.42 20}
        bias_spread     {range 0 0.5}
        half_size_ratio {range 0.1 1}
        cover_low       {range 0.5 1}
        cover_high      {range 1 2}
        g_low           {range 0.1 2}
        settled_limit   {range 1e-6 1e-2}
        droop_limit     {range 1e-6 1e-2}
        g_high          {range 0.1 2}
    }
}

proc loop_size_settings {} {
    set result {}
    foreach key {mir_w sink_w tail_w pair_w gm_w az_w finger_w load_w tg_nw tg_pw fol_w folp_w dummy_w} {
        dict set result $key {range 0.42 200}
    }
    foreach key {mir_l pair_l gm_l load_l tg_l fol_l folp_l finger_l} {
        dict set result $key {range 0.15 100}
    }
    dict set result res_l {range 1 1000}
    foreach key {tail_m aux_m fol_m} {
        dict set result $key {integer 1 100}
    }
    foreach key {c_int c_az} {
        dict set result $key {range 0.1e-12 20e-12}
    }
    return $result
}

# Drain voltages held inside the device tables
proc clamp_drain {value} {
    return [expr {min(max($value, [lindex $tapcal::devices::drains 0]), [lindex $tapcal::devices::drains end])}]
}

proc clamp_body {value} {
    return [expr {min(max($value, [lindex $tapcal::devices::bodies 0]), [lindex $tapcal::devices::bodies end])}]
}

# Gate of the NMOS mirror: the diode's five fingers carry ibias
proc mirror_gate {spec sizes corner scale} {
    set width [dict get $sizes mir_w]
    set density [expr {[dict get $spec ibias] * $scale / 5.0 / $width}]
    set vgs 0.5
    for {set pass 0} {$pass < 4} {incr pass} {
        set point [tapcal::devices::biased $corner nfet [dict get $sizes mir_l] $density [clamp_drain $vgs] 0 $width]
        set vgs [dict get $point vgs]
    }
    return $vgs
}

# Current of a mirror output of some fingers at its own drain voltage
proc sink {sizes corner gate key count drain} {
    set width [dict get $sizes $key]
    return [expr {$count * [tapcal::devices::current_at $corner nfet [dict get $sizes mir_l] $gate [clamp_drain $drain] 0 $width]}]
}

# The source's output and node voltages for the currents of its two diode copies, the fixed
# stack's and the trim device's
proc source_output {spec sizes corner fixed trim} {
    set nominal [nominal_current $spec]
    dict set spec trim_low [expr {$fixed / $nominal}]
    return [predict $spec $sizes $corner [expr {($fixed + max($trim, 0.0)) / $nominal}]]
}

# Gate-source voltage of an NMOS at a current, with its own source as the body bias, read at
# the drain voltage of a pair near balance. The source rides on the gate, so the body effect
# adds to a pair's degeneration. Below the tables' currents the gate voltage falls by n U_T
# per e-fold, with n = 1.4.
variable pair_drain 0.45

proc gate_source {corner length width current gate} {
    variable pair_drain
    set table [tapcal::devices::table_width $width]
    set density [expr {$current / $width}]
    set source [expr {max($gate - 0.6, 0.0)}]
    for {set pass 0} {$pass < 3} {incr pass} {
        set body [clamp_body $source]
        set nearest [tapcal::devices::nearest $tapcal::devices::bodies $body]
        lassign [lindex [tapcal::devices::rows $corner nfet $length $pair_drain $nearest $table] 0] first_vgs first_id
        if {$density * $table <= 2 * $first_id} {
            set thermal [expr {1.4 * 8.617e-5 * ([dict get $corner temp] + 273.15)}]
            set vgs [expr {$first_vgs - $thermal * log($first_id / max($density * $table, 1e-30))}]
        } else {
            set vgs [dict get [tapcal::devices::biased $corner nfet $length $density $pair_drain $body $width] vgs]
        }
        set source [expr {max($gate - $vgs, 0.0)}]
    }
    return $vgs
}

proc pair_vgs {corner sizes current gate} {
    return [gate_source $corner [dict get $sizes pair_l] [dict get $sizes pair_w] $current $gate]
}

# Current in the pair's vctrl side, where the two gate-source voltages and the resistor's drop
# add up to vctrl - vref. Each tail half carries half the tail.
proc pair_current {spec sizes corner total vctrl} {
    set resistance [tapcal::kit::xhigh_resistance $corner [dict get $sizes res_l]]
    set vref [dict get $spec vref]
    set difference [expr {$vctrl - $vref}]
    set low 0.0
    set high $total
    for {set step 0} {$step < 26} {incr step} {
        set current [expr {($low + $high) / 2}]
        set drop [expr {[pair_vgs $corner $sizes $current $vctrl] - [pair_vgs $corner $sizes [expr {$total - $current}] $vref] \
            + $resistance * ($current - $total / 2)}]
        if {$drop < $difference} {
            set low $current
        } else {
            set high $current
        }
    }
    return $current
}

# The trim path's fixed parts at a corner and bias scale: the mirror gate, the stack's and the
# tail's currents, and how much of each diode copy's current reaches the source's output
proc trim_bias {spec sizes corner scale} {
    variable bias_cache
    set key [list [dict get $corner name] [dict get $corner vdd] [dict get $corner temp] $scale $sizes]
    if {[info exists bias_cache($key)]} {
        return $bias_cache($key)
    }
    set gate [mirror_gate $spec $sizes $corner $scale]
    set vdd [dict get $corner vdd]
    set nominal [nominal_current $spec]
    set fixed [sink $sizes $corner $gate sink_w 4 [expr {$vdd - 1.2}]]
    set total [sink $sizes $corner $gate tail_w 4 [expr {[dict get $spec vref] - 0.6}]]
    set trim [expr {0.4 * $nominal}]
    set alone [dict get [source_output $spec $sizes $corner $fixed 0.0] current]
    set both [dict get [source_output $spec $sizes $corner $fixed $trim] current]
    set result [dict create gate $gate fixed $fixed total $total fixed_gain [expr {$alone / $fixed}] \
        trim_gain [expr {($both - $alone) / $trim}]]
    set bias_cache($key) $result
    return $result
}

# Output of the trim path at a control voltage, as a fraction of the nominal current
proc trim_point {spec sizes corner vctrl {scale 1.0}} {
    set bias [trim_bias $spec $sizes $corner $scale]
    set current [pair_current $spec $sizes $corner [dict get $bias total] $vctrl]
    set output [expr {[dict get $bias fixed_gain] * [dict get $bias fixed] + [dict get $bias trim_gain] * $current}]
    return [dict create current $current ratio [expr {$output / [nominal_current $spec]}]]
}

# Control voltage that gives a ratio, by bisection
proc trim_vctrl {spec sizes corner ratio {scale 1.0}} {
    set low [expr {[dict get $spec vref] - 0.6}]
    set high [expr {[dict get $spec vref] + 0.6}]
    for {set step 0} {$step < 22} {incr step} {
        set middle [expr {($low + $high) / 2}]
        if {[dict get [trim_point $spec $sizes $corner $middle $scale] ratio] < $ratio} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {($low + $high) / 2}]
}

# Slope of the source's current against vctrl
variable trim_step 0.005

proc trim_gm {spec sizes corner vctrl} {
    variable trim_step
    set up [dict get [trim_point $spec $sizes $corner [expr {$vctrl + $trim_step}]] ratio]
    set down [dict get [trim_point $spec $sizes $corner [expr {$vctrl - $trim_step}]] ratio]
    return [expr {($up - $down) * [nominal_current $spec] / (2 * $trim_step)}]
}

# Current of one finger of the integrator's tails at the mirror gate, below a pair at vref
proc finger_current {spec sizes corner gate} {
    return [tapcal::devices::current_at $corner nfet [dict get $sizes finger_l] $gate \
        [clamp_drain [expr {[dict get $spec vref] - 0.6}]] 0 [dict get $sizes finger_w]]
}

# gm stage: the pair's gm at half its tail, and the tail from the mirror gate
proc stage_point {spec sizes corner} {
    set gate [dict get [trim_bias $spec $sizes $corner 1.0] gate]
    set tail [expr {[dict get $sizes tail_m] * [finger_current $spec $sizes $corner $gate]}]
    set width [dict get $sizes gm_w]
    set pair [tapcal::devices::biased $corner nfet [dict get $sizes gm_l] [expr {$tail / 2 / $width}] 0.45 0.3 $width]
    return [dict create tail $tail gm [expr {[dict get $pair gm] * $width}] vgs [dict get $pair vgs]]
}

# Saturation margin of an NMOS of some fingers at a current and drain voltage
proc nmos_margin {corner length width fingers current drain} {
    set point [tapcal::devices::biased $corner nfet $length [expr {$current / $fingers / $width}] [clamp_drain $drain] 0 $width]
    return [expr {$drain - [dict get $point vdsat]}]
}

# Margins of the mirror outputs of both loop cells at a control voltage: the stack's and the
# cascode's sinks below their diodes, the tail halves below the pair, and the integrator's three
# tails below their pairs, the gm stage's with both inputs at vref and the follower's at vctrl
proc bias_margins {spec sizes corner vctrl} {
    set vdd [dict get $corner vdd]
    set vref [dict get $spec vref]
    set mir_l [dict get $sizes mir_l]
    set bias [trim_bias $spec $sizes $corner 1.0]
    set fixed [dict get $bias fixed]
    set point [source_output $spec $sizes $corner $fixed 0.0]
    set result [dict create]
    dict set result margin_xn1 [nmos_margin $corner $mir_l [dict get $sizes sink_w] 4 $fixed [expr {$vdd - [dict get $point vsg_fix]}]]
    dict set result margin_xn2 [nmos_margin $corner $mir_l [dict get $sizes sink_w] 4 $fixed [dict get $point vbc]]
    set total [dict get $bias total]
    set current [pair_current $spec $sizes $corner $total $vctrl]
    set source_a [expr {$vctrl - [pair_vgs $corner $sizes $current $vctrl]}]
    set source_b [expr {$vref - [pair_vgs $corner $sizes [expr {$total - $current}] $vref]}]
    dict set result margin_xn3a [nmos_margin $corner $mir_l [dict get $sizes tail_w] 2 [expr {$total / 2}] $source_a]
    dict set result margin_xn3b [nmos_margin $corner $mir_l [dict get $sizes tail_w] 2 [expr {$total / 2}] $source_b]

    set finger_l [dict get $sizes finger_l]
    set finger_w [dict get $sizes finger_w]
    set unit [finger_current $spec $sizes $corner [dict get $bias gate]]
    # The auto-zero may steer the auxiliary pair fully, so its tail is read with the whole
    # current in one device.
    foreach {name count key gate share} [list xm5 tail_m gm_w $vref 0.5 xm6 aux_m az_w $vref 1.0 xf5 fol_m fol_w $vctrl 0.5] {
        set current [expr {[dict get $sizes $count] * $unit}]
        set length [dict get $sizes [expr {$name eq "xf5" ? "fol_l" : "gm_l"}]]
        set drain [expr {$gate - [gate_source $corner $length [dict get $sizes $key] [expr {$current * $share}] $gate]}]
        dict set result margin_$name [nmos_margin $corner $finger_l $finger_w [dict get $sizes $count] $current $drain]
    }
    return $result
}

# Resistance of the closed sense switch with both ends at vref
proc sense_resistance {spec sizes corner} {
    set vdd [dict get $corner vdd]
    set vref [dict get $spec vref]
    set drain [lindex $tapcal::devices::drains 0]
    set length [dict get $sizes sense_l]
    set body [clamp_body $vref]
    set conductance [expr {[tapcal::devices::current_at $corner nfet $length [expr {$vdd - $vref}] $drain $body [dict get $sizes sense_nw]] / $drain}]
    set body [clamp_body [expr {$vdd - $vref}]]
    if {![catch {tapcal::devices::current_at $corner pfet $length $vref $drain $body [dict get $sizes sense_pw]} current]} {
        set conductance [expr {$conductance + $current / $drain}]
    }
    return [expr {1.0 / $conductance}]
}

# The integrator's step of vctrl per volt of master error. The gm stage pulls the master back
# to vref through C_int, so the charge that reaches C_int is the master's own, less what is
# left after T_int. The time constant holds the stage's 1/gm and the sense switch in series.
proc integrator_gain {spec sizes corner} {
    set stage [stage_point $spec $sizes $corner]
    set master [capacitance $sizes $corner]
    set integrating [tapcal::kit::mim_capacitance [tapcal::kit::mim_side [dict get $sizes c_int]] [dict get $corner cap]]
    set tau [expr {$master * (1.0 / [dict get $stage gm] + [sense_resistance $spec $sizes $corner])}]
    set complete [expr {1.0 - exp(-[dict get $spec tclk] / $tau)}]
    return [dict create k_i [expr {$complete * $master / $integrating}] tau $tau gm_e [dict get $stage gm] \
        complete $complete tail [dict get $stage tail]]
}

# Loop gain at a ratio of the trim range
proc loop_gain {spec sizes corner ratio} {
    variable gain_cache
    set key [list $spec $sizes $corner $ratio]
    if {[info exists gain_cache($key)]} {
        return $gain_cache($key)
    }
    set vctrl [trim_vctrl $spec $sizes $corner $ratio]
    set gm [trim_gm $spec $sizes $corner $vctrl]
    set period [expr {[dict get $spec count] * [dict get $spec tclk]}]
    set k_r [expr {$gm * $period / [capacitance $sizes $corner]}]
    set integrator [integrator_gain $spec $sizes $corner]
    set gain_cache($key) [dict merge $integrator [dict create vctrl $vctrl gm_t $gm k_r $k_r g [expr {$k_r * [dict get $integrator k_i]}]]]
    return $gain_cache($key)
}

# Width of a device that carries a current at a gate voltage and drain voltage, from the table
# nearest the width found, in a fixed number of passes
proc width_for {corner type length gate drain current {width 2.0}} {
    for {set pass 0} {$pass < 3} {incr pass} {
        set carried [tapcal::devices::current_at $corner $type $length $gate [clamp_drain $drain] 0 $width]
        set width [expr {$width * $current / $carried}]
    }
    return [tapcal::on_grid $width]
}

proc width_at_gmid {corner type length gmid current} {
    set point [tapcal::devices::at_gmid $corner $type $length $gmid]
    return [tapcal::on_grid [expr {max(0.42, $current / [dict get $point id])}]]
}

# The floor of the trim range that a bias spread leaves on both sides of the window: it must
# still reach the lowest ratio that a corner calibrates at, and a half-size master must stay
# below it. The floor moves a little from corner to corner, so its geometric mean over the CI
# corners is put at the middle of the window.
proc floor_target {spec sizes} {
    set spread [dict get $spec bias_spread]
    set lowest [expr {[dict get $spec half_size_ratio] / (1 - $spread)}]
    set highest [expr {[dict get $spec cover_low] / (1 + $spread)}]
    set middle [expr {sqrt($lowest * $highest)}]
    set sum 0.0
    set corners [tapcal::kit::ci_corners]
    set typical [dict get [trim_bias $spec $sizes [tapcal::kit::corner tt] 1.0] fixed_gain]
    foreach corner $corners {
        set sum [expr {$sum + log([dict get [trim_bias $spec $sizes $corner 1.0] fixed_gain] / $typical)}]
    }
    return [expr {$middle / exp($sum / [llength $corners])}]
}

# Sizes of the trim cell and the integrator at tt. The resistor is set last, for the loop gain
# asked for at the current that calibrates tt.
proc loop_sizes {spec sizes} {
    set corner [tapcal::kit::corner tt]
    set vdd [dict get $corner vdd]
    set vref [dict get $spec vref]
    set nominal [nominal_current $spec]
    set finger [expr {[dict get $spec ibias] / 5.0}]

    # NMOS mirror and the pair
    set mir_l [dict get $spec mir_l]
    dict set sizes mir_l $mir_l
    dict set sizes mir_w [width_at_gmid $corner nfet $mir_l [dict get $spec mir_gmid] $finger]
    set gate [mirror_gate $spec $sizes $corner 1.0]
    dict set sizes sink_w [dict get $sizes mir_w]
    dict set sizes tail_w [tapcal::on_grid [expr {[dict get $sizes mir_w] / 2}]]
    dict set sizes pair_w 2.0
    dict set sizes pair_l [dict get $spec pair_l]
    dict set sizes res_l 50
    set bias [trim_bias $spec $sizes $corner 1.0]
    set fixed [expr {[floor_target $spec $sizes] * $nominal / [dict get $bias fixed_gain]}]
    set tail [expr {([dict get $spec trim_high] - [dict get $spec trim_low]) * $nominal / [dict get $bias trim_gain]}]
    dict set sizes sink_w [width_for $corner nfet $mir_l $gate [expr {$vdd - 1.2}] [expr {$fixed / 4}]]
    dict set sizes tail_w [width_for $corner nfet $mir_l $gate [expr {$vref - 0.6}] [expr {$tail / 4}]]
    dict set sizes pair_w [width_at_gmid $corner nfet [dict get $spec pair_l] [dict get $spec pair_gmid] [expr {$tail / 2}]]

    # gm stage: its 1/gm and the sense switch together give T_int / transfer_taus
    foreach key {tg_l sense_l} {
        dict set sizes $key [dict get $spec switch_l]
    }
    dict set sizes sense_nw [dict get $spec sense_w]
    dict set sizes sense_pw [dict get $spec sense_pw]
    dict set sizes tg_nw [dict get $spec inv_nw]
    dict set sizes tg_pw [dict get $spec inv_pw]
    dict set sizes c_int [dict get $spec c_int]
    dict set sizes c_az [dict get $spec c_az]
    set master [capacitance $sizes $corner]
    set tau [expr {[dict get $spec tclk] / [dict get $spec transfer_taus]}]
    set inverse [expr {$tau / $master - [sense_resistance $spec $sizes $corner]}]
    if {$inverse <= 0} {
        tapcal::fail "the sense switch alone takes longer than T_int / [dict get $spec transfer_taus]; widen spec(sense_w)"
    }
    set stage [expr {2.0 / $inverse / [dict get $spec gm_gmid]}]
    set finger_w [dict get $spec finger_w]
    dict set sizes finger_w $finger_w
    dict set sizes finger_l [dict get $spec finger_l]
    set unit [finger_current $spec $sizes $corner $gate]
    dict set sizes tail_m [expr {max(1, int(round($stage / $unit)))}]
    set stage [expr {[dict get $sizes tail_m] * $unit}]
    dict set sizes gm_l [dict get $spec gm_l]
    dict set sizes gm_w [width_at_gmid $corner nfet [dict get $spec gm_l] [dict get $spec gm_gmid] [expr {$stage / 2}]]
    set ratio [dict get $spec aux_ratio]
    dict set sizes az_w [tapcal::on_grid [expr {max(0.42, [dict get $sizes gm_w] * $ratio)}]]
    dict set sizes aux_m [expr {max(1, int(round([dict get $sizes tail_m] * $ratio)))}]
    dict set sizes load_l [dict get $spec load_l]
    dict set sizes load_w [width_at_gmid $corner pfet [dict get $spec load_l] [dict get $spec load_gmid] [expr {$stage / 2}]]

    # follower
    set follow [dict get $spec follow_current]
    dict set sizes fol_m [expr {max(1, int(round($follow / $unit)))}]
    dict set sizes fol_l [dict get $spec fol_l]
    dict set sizes fol_w [width_at_gmid $corner nfet [dict get $spec fol_l] [dict get $spec fol_gmid] [expr {$follow / 2}]]
    dict set sizes folp_l [dict get $spec folp_l]
    dict set sizes folp_w [width_at_gmid $corner pfet [dict get $spec folp_l] [dict get $spec load_gmid] [expr {$follow / 2}]]

    # Once the sense switch has closed, the master and vsense are one node, and the switch's
    # whole channel came from it. The dummies give it back, so each matches its switch.
    dict set sizes dummy_w [dict get $spec sense_w]

    # resistor for the loop gain at tt, by the secant method on its length
    set target [dict get $spec loop_gain]
    set lengths {40.0 80.0}
    set errors {}
    foreach length $lengths {
        dict set sizes res_l $length
        lappend errors [expr {[dict get [loop_gain $spec $sizes $corner 1.0] g] - $target}]
    }
    for {set step 0} {$step < 8 && abs([lindex $errors end]) > 1e-4} {incr step} {
        lassign [lrange $lengths end-1 end] first second
        lassign [lrange $errors end-1 end] error_first error_second
        if {$error_second == $error_first} {
            break
        }
        set length [expr {min(400.0, max(5.0, $second - $error_second * ($second - $first) / ($error_second - $error_first)))}]
        dict set sizes res_l $length
        lappend lengths $length
        lappend errors [expr {[dict get [loop_gain $spec $sizes $corner 1.0] g] - $target}]
    }
    if {abs([lindex $errors end]) > 1e-3} {
        tapcal::fail "no resistor length gives a loop gain of $target at tt"
    }
    dict set sizes res_l [format %.2f [lindex $lengths end]]
    return $sizes
}

# The used part of the trim range at a corner runs from the ratio that calibrates its
# schematic to the one that calibrates its extracted layout, whose ramp nodes carry more.
variable extracted_share 0.046

# The control voltages that the integrator can reach
variable vctrl_swing 0.5

# Tuning range reached at a bias scale: the ratios at the ends of the control swing
proc tuning_range {spec sizes corner scale} {
    variable vctrl_swing
    set vref [dict get $spec vref]
    set low [dict get [trim_point $spec $sizes $corner [expr {$vref - $vctrl_swing}] $scale] ratio]
    set high [dict get [trim_point $spec $sizes $corner [expr {$vref + $vctrl_swing}] $scale] ratio]
    return [list $low $high]
}

proc used_range {spec sizes corner} {
    variable extracted_share
    set ratio [calibrated_ratio $spec $sizes $corner]
    return [list $ratio [expr {$ratio * (1 + $extracted_share)}]]
}

# Loop gain at both ends of a corner's used range
proc used_gains {spec sizes corner} {
    set result {}
    foreach point [used_range $spec $sizes $corner] {
        lappend result [loop_gain $spec $sizes $corner $point]
    }
    return $result
}

# The sizes fail where the loop gain leaves its band over a corner's used range, or where a
# tuning range at a bias scale misses the used range or holds half the calibrated ratio
proc loop_limits {spec sizes} {
    foreach corner [tapcal::kit::ci_corners] {
        set name [dict get $corner name]
        foreach point [used_gains $spec $sizes $corner] {
            set g [dict get $point g]
            if {$g < [dict get $spec g_low] || $g > [dict get $spec g_high]} {
                tapcal::fail "the loop gain would be [format %.3f $g] at $name, outside [dict get $spec g_low] to [dict get $spec g_high]; nothing written"
            }
        }
        lassign [used_range $spec $sizes $corner] first last
        foreach scale [list [expr {1 - [dict get $spec bias_spread]}] 1.0 [expr {1 + [dict get $spec bias_spread]}]] {
            lassign [tuning_range $spec $sizes $corner $scale] low high
            set top [expr {$scale == 1.0 ? $last : $first}]
            if {$low > $first || $high < $top || $low <= $first / 2} {
                tapcal::fail "the trim range at $name with ibias times $scale, [format %.3f $low] to [format %.3f $high],\
                    misses [format %.3f $first] to [format %.3f $top] or holds [format %.3f [expr {$first / 2}]]; nothing written"
            }
        }
    }
}

# Time constant of the trim device's gate: the gate capacitance of the trim device's two
# fingers and of its diode copy's two, over the diode's gm, at a trim current
proc trim_pole {spec sizes corner current} {
    set width [trim_finger $sizes]
    set point [tapcal::devices::at_current $corner pfet [dict get $sizes trim_l] [expr {max($current, 1e-9) / (2 * $width)}] {} {} $width]
    return [expr {2 * [dict get $point cgg] / [dict get $point gm]}]
}

# Settling of the trim gate to a fraction of a step between two ratios, at the pole of the
# current it settles to. The diode answers a large step faster than its pole, so the pole
# counts only over the last n U_T of the gate's move.
variable settle_fraction 0.0005

proc trim_settling {spec sizes corner from to} {
    variable settle_fraction
    set width [trim_finger $sizes]
    set length [dict get $sizes trim_l]
    set gates {}
    set currents {}
    foreach ratio [list $from $to] {
        set current [dict get [trim_point $spec $sizes $corner [trim_vctrl $spec $sizes $corner $ratio]] current]
        lappend currents $current
        lappend gates [dict get [tapcal::devices::at_current $corner pfet $length [expr {max($current, 1e-9) / (2 * $width)}] {} {} $width] vgs]
    }
    set step [expr {abs([lindex $gates 1] - [lindex $gates 0])}]
    set linear [expr {min($step, 1.4 * 8.617e-5 * ([dict get $corner temp] + 273.15))}]
    return [expr {[trim_pole $spec $sizes $corner [lindex $currents 1]] * log($linear / ($settle_fraction * $step))}]
}

# Settings of Tapcal's loop model at a corner: the loop gain and the trim pole at the
# calibrated ratio, the slew of the saturated gm stage in master volts, the preset's start and
# the trim range
proc loop_model {spec sizes corner} {
    set ratio [calibrated_ratio $spec $sizes $corner]
    set gain [loop_gain $spec $sizes $corner $ratio]
    set integrating [tapcal::kit::mim_capacitance [tapcal::kit::mim_side [dict get $sizes c_int]] [dict get $corner cap]]
    set slew [expr {[dict get $gain tail] * [dict get $spec tclk] / $integrating * [dict get $gain k_r]}]
    set current [expr {[dict get [trim_point $spec $sizes $corner $ratio] current]}]
    lassign [tuning_range $spec $sizes $corner 1.0] low high
    set start [dict get [trim_point $spec $sizes $corner [dict get $spec vref]] ratio]
    return [list -g [format %.4f [dict get $gain g]] -slew [format %.4f [expr {min($slew, 2.0)}]] \
        -tau [format %.4g [trim_pole $spec $sizes $corner $current]] -need [format %.4f $ratio] \
        -start [format %.4f $start] -low [format %.4f $low] -high [format %.4f $high] \
        -vref [dict get $spec vref] -tclk [dict get $spec tclk]]
}

proc loop_report {spec sizes} {
    puts "predicted loop gain over the used part of the trim range, from the schematic's ratio to the extracted one's"
    puts [format "%-8s %7s %7s %7s %7s %7s %9s %9s" corner ratio vctrl K_i K_r g gm_t(uS) gm_e(uS)]
    foreach corner [tapcal::kit::ci_corners] {
        foreach point [used_gains $spec $sizes $corner] ratio [used_range $spec $sizes $corner] {
            puts [format "%-8s %7.3f %7.3f %7.3f %7.3f %7.3f %9.3f %9.2f" [dict get $corner name] $ratio \
                [dict get $point vctrl] [dict get $point k_i] [dict get $point k_r] [dict get $point g] \
                [expr {[dict get $point gm_t] * 1e6}] [expr {[dict get $point gm_e] * 1e6}]]
        }
    }
    puts "predicted cycles of Tapcal's loop model from the preset, with each corner's gain, slew and trim pole"
    puts [format "%-8s %7s %9s %9s %7s %7s %7s" corner g slew(V) tau(ns) start ready settle]
    foreach corner [tapcal::kit::ci_corners] {
        set options [loop_model $spec $sizes $corner]
        set run [tapcal::loop::run [tapcal::loop::parameters $options]]
        puts [format "%-8s %7.3f %9.4f %9.1f %7.3f %7d %7d" [dict get $corner name] [dict get $options -g] \
            [dict get $options -slew] [expr {[dict get $options -tau] * 1e9}] [dict get $options -start] \
            [dict get $run ready_cycles] [dict get $run settle_cycles]]
    }
    puts "predicted tuning range at the ends of the control swing, with ibias at 0.8, 1.0 and 1.2 times its value;"
    puts "each must hold the corner's calibrated ratio (the whole used range at 1.0) and leave out half of it, which a"
    puts "half-size master needs"
    puts [format "%-8s %13s %15s %15s %15s" corner used 0.8 1.0 1.2]
    foreach corner [tapcal::kit::ci_corners] {
        set cells {}
        foreach scale {0.8 1.0 1.2} {
            lassign [tuning_range $spec $sizes $corner $scale] low high
            lappend cells [format "%.3f-%.3f" $low $high]
        }
        lassign [used_range $spec $sizes $corner] first last
        puts [format "%-8s %13s %15s %15s %15s" [dict get $corner name] [format "%.3f-%.3f" $first $last] {*}$cells]
    }
}

# Runs and rows of the loop cells in tapcal check. Each CI corner runs the trim path's
# operating point and step, the integrator's operating point and one transfer of a master
# error. The headroom corner holds the bias devices' margins, and the ff crossing at 125 C the
# leakage onto vctrl and the offset store.
variable trim_offsets {-0.2 -0.1 0 0.1 0.2}

# Seeds of the kit's mismatch at the corners of the lowest and the highest loop gain
variable gain_seeds 6

# Names of the corners with the lowest and the highest of some gains, from {name gain} pairs;
# the first of equal ones
proc gain_extremes {pairs} {
    if {![llength $pairs]} {
        tapcal::fail "no loop gains to pick from"
    }
    lassign [lindex $pairs 0] low low_gain
    lassign [lindex $pairs 0] high high_gain
    foreach pair [lrange $pairs 1 end] {
        lassign $pair name gain
        if {$gain < $low_gain} {
            lassign $pair low low_gain
        }
        if {$gain > $high_gain} {
            lassign $pair high high_gain
        }
    }
    return [list $low $high]
}

# The CI corners with the lowest and highest predicted loop gain at their calibrated ratio
proc extreme_corners {spec sizes} {
    set pairs {}
    foreach corner [tapcal::kit::ci_corners] {
        lappend pairs [list [dict get $corner name] [dict get [loop_gain $spec $sizes $corner [calibrated_ratio $spec $sizes $corner]] g]]
    }
    return [gain_extremes $pairs]
}

# The source's current that calibrates a corner, for the trim runs to find
proc target_current {spec sizes corner} {
    return [format %.6g [expr {[calibrated_ratio $spec $sizes $corner] * [nominal_current $spec]}]]
}

proc crossing_corner {} {
    set corner [tapcal::kit::corner ff_cold]
    dict set corner temp 125
    dict set corner label ff_125
    return $corner
}

proc loop_jobs {spec sizes corners} {
    variable extracted_share
    set jobs {}
    lassign [calibrating_span $spec $sizes] lowest highest
    foreach corner $corners {
        set label [dict get $corner label]
        set header [tapcal::kit::header $corner]
        set vcal [format %.4f [trim_vctrl $spec $sizes $corner [calibrated_ratio $spec $sizes $corner]]]
        set trim [tapcal::ngspice::deck [tapcal::path benches trim_op.sp] $header]
        lappend jobs check_trim_$label [string map [list {$VCAL} $vcal {$TARGET} [target_current $spec $sizes $corner]] $trim]
        set integrator [tapcal::ngspice::deck [tapcal::path benches integrator_op.sp] $header]
        lappend jobs check_integrator_$label [string map [list {$VCAL} $vcal] $integrator]
        if {[dict get $corner ci]} {
            lappend jobs check_transfer_$label [tapcal::ngspice::deck [tapcal::path benches transfer.sp] $header]
            set hold [tapcal::ngspice::deck [tapcal::path benches hold.sp] $header]
            lappend jobs check_hold_$label [string map [list {$VCAL} $vcal] $hold]
            set low [format %.4f [trim_vctrl $spec $sizes $corner $lowest]]
            set high [format %.4f [trim_vctrl $spec $sizes $corner $highest]]
            set step [tapcal::ngspice::deck [tapcal::path benches trim_step.sp] $header]
            lappend jobs check_step_$label [string map [list {$VLOW} $low {$VHIGH} $high] $step]
        }
    }
    # the loop gain over the kit's mismatch where it is lowest and highest
    variable gain_seeds
    foreach name [extreme_corners $spec $sizes] {
        set corner [tapcal::kit::corner $name]
        set vcal [format %.4f [trim_vctrl $spec $sizes $corner [calibrated_ratio $spec $sizes $corner]]]
        for {set seed 1} {$seed <= $gain_seeds} {incr seed} {
            set header [tapcal::kit::header $corner $seed]
            set trim [tapcal::ngspice::deck [tapcal::path benches trim_op.sp] $header]
            lappend jobs check_trim_${name}_seed_$seed [string map [list {$VCAL} $vcal {$TARGET} [target_current $spec $sizes $corner]] $trim]
            lappend jobs check_transfer_${name}_seed_$seed [tapcal::ngspice::deck [tapcal::path benches transfer.sp] $header]
        }
    }

    set corner [crossing_corner]
    set header [tapcal::kit::header $corner]
    set vcal [format %.4f [trim_vctrl $spec $sizes $corner [calibrated_ratio $spec $sizes $corner]]]
    set integrator [tapcal::ngspice::deck [tapcal::path benches integrator_op.sp] $header]
    lappend jobs check_integrator_ff_125 [string map [list {$VCAL} $vcal] $integrator]
    lappend jobs check_transfer_ff_125 [tapcal::ngspice::deck [tapcal::path benches transfer.sp] $header]
    set hold [tapcal::ngspice::deck [tapcal::path benches hold.sp] $header]
    lappend jobs check_hold_ff_125 [string map [list {$VCAL} $vcal] $hold]
    return $jobs
}

proc run_values {logs job names} {
    set values [tapcal::ngspice::values [dict get $logs $job] build/runs/$job/run.log $names]
    set result {}
    foreach name $names {
        dict set result $name [lindex [dict get $values $name] 0]
    }
    return $result
}

# Settled error of the loop from a step of vctrl per cycle: the loop holds the master off by
# the step over K_i
proc settled_error {step k_i} {
    if {$k_i <= 0} {
        tapcal::fail "a transfer gain of $k_i can't settle the loop"
    }
    return [expr {$step / $k_i}]
}

# Droop of the stored offset over the ramp, clock 2 to clock 20, seen at the stage's input
proc droop {drift gm_aux gm_e} {
    if {$gm_e <= 0} {
        tapcal::fail "a gm stage of $gm_e S has no input to refer the droop to"
    }
    return [expr {abs($drift) * $gm_aux / $gm_e}]
}

# The lowest and highest ratio that the CI corners calibrate at, schematic and extracted
proc calibrating_span {spec sizes} {
    set lowest Inf
    set highest 0
    foreach corner [tapcal::kit::ci_corners] {
        lassign [used_range $spec $sizes $corner] first last
        set lowest [expr {min($lowest, $first)}]
        set highest [expr {max($highest, $last)}]
    }
    return [list $lowest $highest]
}

proc loop_rows {spec sizes corners logs} {
    variable trim_offsets
    lassign [calibrating_span $spec $sizes] lowest highest
    set rows {}
    set nominal [nominal_current $spec]
    foreach corner $corners {
        set label [dict get $corner label]
        if {![dict get $corner ci]} {
            continue
        }
        set names [list gm_t gm_t_own]
        foreach index {0 1 2 3 4} {
            lappend names current_$index
        }
        set trim [run_values $logs check_trim_$label $names]
        foreach offset $trim_offsets index {0 1 2 3 4} {
            set vctrl [expr {[dict get $spec vref] + $offset}]
            set predicted [expr {[dict get [trim_point $spec $sizes $corner $vctrl] ratio] * $nominal}]
            lappend rows [tapcal::check::row $label trim_current trim [format %.2f $vctrl] $predicted [dict get $trim current_$index]]
        }
        set ratio [calibrated_ratio $spec $sizes $corner]
        set gain [loop_gain $spec $sizes $corner $ratio]
        lappend rows [tapcal::check::row $label gm_t gm [format %.3f $ratio] [dict get $gain gm_t] [dict get $trim gm_t]]
        set integrator [run_values $logs check_integrator_$label {gm_e gm_aux}]
        set hold [run_values $logs check_hold_$label {vctrl_drift vaz_drift}]
        lappend rows [tapcal::check::row $label gm_e gm 1.0 [dict get $gain gm_e] [dict get $integrator gm_e]]
        set transfer [run_values $logs check_transfer_$label {k_i offset}]
        lappend rows [tapcal::check::row $label k_i gain 1.0 [dict get $gain k_i] [dict get $transfer k_i]]
        set period [expr {[dict get $spec count] * [dict get $spec tclk]}]
        set simulated [expr {[dict get $transfer k_i] * [dict get $trim gm_t_own] * $period / [capacitance $sizes $corner]}]
        lappend rows [tapcal::check::row $label loop_gain gain [format %.3f $ratio] [dict get $gain g] $simulated]
        set step [expr {[dict get $transfer offset] + [dict get $hold vctrl_drift]}]
        lappend rows [tapcal::check::row $label settled_error settled 1.0 {} [settled_error $step [dict get $transfer k_i]]]
        lappend rows [tapcal::check::row $label droop droop 1.0 {} \
            [droop [dict get $hold vaz_drift] [dict get $integrator gm_aux] [dict get $integrator gm_e]]]
        set settle [run_values $logs check_step_$label {step_settle_up_s step_settle_down_s}]
        foreach direction {up down} from [list $lowest $highest] to [list $highest $lowest] {
            set simulated [dict get $settle step_settle_${direction}_s]
            lappend rows [tapcal::check::row $label step_settle_$direction settle 1.0 {} $simulated]
            lappend rows [tapcal::check::row $label step_time_$direction pole [format %.3f $to] \
                [trim_settling $spec $sizes $corner $from $to] $simulated]
        }
    }

    # bias margins at the headroom corner
    set corner [lindex $corners end]
    set label [dict get $corner label]
    set trim [run_values $logs check_trim_$label {margin_xn1 margin_xn2 margin_xn3a margin_xn3b}]
    set integrator [run_values $logs check_integrator_$label {margin_xm5 margin_xm6 margin_xf5}]
    set vctrl [trim_vctrl $spec $sizes $corner [calibrated_ratio $spec $sizes $corner]]
    set predicted [bias_margins $spec $sizes $corner $vctrl]
    dict for {name value} [dict merge $trim $integrator] {
        lappend rows [tapcal::check::row $label $name margin 1.0 [dict get $predicted $name] $value]
        lappend rows [tapcal::check::row $label $name saturation 1.0 {} $value]
    }

    # the loop gain of each sample of the kit's mismatch, lowest and highest at each corner
    variable gain_seeds
    set period [expr {[dict get $spec count] * [dict get $spec tclk]}]
    set after {}
    foreach name [extreme_corners $spec $sizes] {
        set corner [tapcal::kit::corner $name]
        set gains {}
        for {set seed 1} {$seed <= $gain_seeds} {incr seed} {
            set trim [run_values $logs check_trim_${name}_seed_$seed {gm_t_own}]
            set transfer [run_values $logs check_transfer_${name}_seed_$seed {k_i}]
            lappend gains [expr {[dict get $transfer k_i] * [dict get $trim gm_t_own] * $period / [capacitance $sizes $corner]}]
        }
        set sorted [lsort -real $gains]
        lappend rows [tapcal::check::row $name loop_gain_low gain_floor 1.0 {} [lindex $sorted 0]]
        lappend rows [tapcal::check::row $name loop_gain_high gain_ceiling 1.0 {} [lindex $sorted end]]
        lappend after "loop gain over $gain_seeds seeds of the kit's mismatch at $name: [join [lmap gain $gains {format %.3f $gain}] {, }]"
    }

    # leakage onto vctrl and the offset store at the ff crossing, with the switches' charge
    set corner [crossing_corner]
    set integrator [run_values $logs check_integrator_ff_125 {gm_e gm_aux}]
    set hold [run_values $logs check_hold_ff_125 {vctrl_drift vaz_drift}]
    set transfer [run_values $logs check_transfer_ff_125 {k_i offset}]
    lappend rows [tapcal::check::row ff_125 leak_error settled 1.0 {} [settled_error [dict get $hold vctrl_drift] [dict get $transfer k_i]]]
    lappend rows [tapcal::check::row ff_125 settled_error settled 1.0 {} \
        [settled_error [expr {[dict get $transfer offset] + [dict get $hold vctrl_drift]}] [dict get $transfer k_i]]]
    lappend rows [tapcal::check::row ff_125 droop droop 1.0 {} \
        [droop [dict get $hold vaz_drift] [dict get $integrator gm_aux] [dict get $integrator gm_e]]]
    return [list $rows $after]
}

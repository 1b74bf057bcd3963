# Sizing of the timer's shared source and ramp cells from hand equations and the device tables

# The fixed source is a series stack of two devices, which acts as one device of twice the
# length. The model's bins end at L = 20 um, and the stack reaches 40.
variable stack 2

# The source devices need this saturation voltage at the least, in V, or their width and
# noise run away
variable least_vdsat 0.05

# What the sizing reads from spec.tcl, and the range of each: integer, table (a length of the
# device tables), corner, or a closed range of numbers
proc spec_settings {} {
    return [list {*}{
        vdd             {range 1.62 1.98}
        vref            {range 0.2 1.5}
        tclk            {range 1e-9 1e-5}
        count           {integer 2 1024}
        rst_time        {range 1e-9 1e-5}
        c_ramp          {range 0.1e-12 100e-12}
        trim_low        {range 0.1 1.0}
        trim_high       {range 1.0 4.0}
        fix_l           table
        trim_l          table
        casc_gmid       {range 3 25}
        casc_l          table
        src_margin      {range 0 0.5}
        src_noise       {range 1e-6 1e-2}
        headroom_corner corner
        headroom_vdd    {range 1.4 2.0}
        switch_l        table
        switch_w        {range 0.42 100}
        steer_w         {range 0.42 100}
        inv_nw          {range 0.42 10}
        inv_pw          {range 0.42 10}
        inv_l           {range 0.15 10}
        bias_l          table
        edge_time       {range 0.1e-9 50e-9}
    } {*}[loop_spec_settings] {*}[buffer_spec_settings]]
}

# Every size that the templates, the benches and the layout read. Lengths and widths start at
# the kit's minimum of the 1.8 V devices, 0.15 and 0.42 um.
proc size_settings {} {
    set result {}
    foreach key {fix_w trim_w casc_w steer_w dis_w sense_nw sense_pw inv_nw inv_pw bias_w} {
        dict set result $key {range 0.42 200}
    }
    foreach key {fix_l trim_l casc_l steer_l dis_l sense_l inv_l bias_l} {
        dict set result $key {range 0.15 100}
    }
    foreach key {c_master c_slave} {
        dict set result $key {range 0.1e-12 20e-12}
    }
    return [dict merge $result [loop_size_settings] [buffer_size_settings]]
}

proc nominal_current {spec} {
    dict with spec {
        return [expr {$c_ramp * $vref / ($count * $tclk)}]
    }
}

# The corner where the source has the least headroom: a CI corner's models and
# temperature at another supply
proc headroom_corner {spec} {
    set corner [tapcal::kit::corner [dict get $spec headroom_corner]]
    dict set corner vdd [dict get $spec headroom_vdd]
    return $corner
}

proc label {corner} {
    return "[dict get $corner name] at [dict get $corner vdd] V"
}

# Sizes of the shared source and the ramp cells. The conducting steering switch holds the
# cascode drain one source-gate voltage above ground, and what is left above it is shared
# by the cascode and the source devices. At the headroom corner and the top of the tuning
# range both keep the margin asked for, and the fixed and trim devices run at the lowest
# gm/ID that this allows, which gives the least current noise.
proc sizes {spec} {
    variable stack
    variable least_vdsat
    set nominal [nominal_current $spec]
    set high [expr {[dict get $spec trim_high] * $nominal}]
    set fixed [expr {[dict get $spec trim_low] * $nominal}]
    set trim [expr {$high - $fixed}]
    set corner [headroom_corner $spec]
    set vdd [dict get $corner vdd]
    set margin [dict get $spec src_margin]
    set switch_l [dict get $spec switch_l]
    set steer_w [dict get $spec steer_w]

    # cascode in weak inversion at the top of the range
    set casc_l [dict get $spec casc_l]
    set cascode [tapcal::devices::at_gmid $corner pfet $casc_l [dict get $spec casc_gmid]]
    set casc_w [tapcal::on_grid [expr {max(0.42, $high / [dict get $cascode id])}]]

    # what the steering switch leaves, and the saturation voltage left for the source
    set sizes [dict create steer_w $steer_w steer_l $switch_l casc_w $casc_w casc_l $casc_l]
    lassign [steer_node $spec $sizes $corner $high] node
    set available [expr {$vdd - $node}]
    set vds_src [expr {$available - [dict get $cascode vdsat] - $margin}]
    set vdsat [expr {$vds_src - $margin}]
    if {$vdsat < $least_vdsat} {
        tapcal::fail "the steering switch leaves [format %.3f $available] V at [label $corner], too little for the cascode and the source"
    }

    # fixed and trim devices at that saturation voltage
    set devices [dict create]
    # The models are binned in width, so the density is read again from the table nearest the
    # width it gives, a fixed number of times.
    foreach {name current} [list fix $fixed trim $trim] {
        set length [dict get $spec ${name}_l]
        set count [expr {$name eq "fix" ? $stack : 1}]
        set table 10
        for {set pass 0} {$pass < 3} {incr pass} {
            set density [tapcal::devices::density_at_vdsat $corner pfet $length $vdsat $vds_src 0 $table]
            set width [tapcal::on_grid [expr {$current / $density * $count}]]
            if {$name eq "trim"} {
                set width [format %.2f [expr {2 * round($width / 0.02) * 0.01}]]
                set table [expr {$width / 2}]
            } else {
                set table $width
            }
        }
        if {$width < 0.42} {
            tapcal::fail "the $name device would be [format %.3f $width] um wide at L = $length; choose a longer ${name}_l"
        }
        dict set devices ${name}_w $width
        dict set devices ${name}_l $length
    }

    # The cascode gate comes from a long diode at the fixed current. It is static, so the
    # source devices have the least drain voltage at the top of the range.
    set cascode [tapcal::devices::biased $corner pfet $casc_l [expr {$high / $casc_w}] \
        [expr {$available - $vds_src}] $vds_src $casc_w]
    set bias_vsg [expr {$vds_src + [dict get $cascode vgs]}]
    set bias_l [dict get $spec bias_l]
    set bias [tapcal::devices::at_vgs $corner pfet $bias_l $bias_vsg]
    set bias_w [tapcal::on_grid [expr {max(0.42, $fixed / [dict get $bias id])}]]

    # discharge switch empties C in a fifth of the reset time
    set on [tapcal::devices::at_vgs $corner nfet $switch_l $vdd {} {} [dict get $spec switch_w]]
    set resistance [expr {[dict get $on vdsat] / (2.0 * [dict get $on id])}]
    set limit [expr {[dict get $spec rst_time] / (5.0 * [dict get $spec c_ramp])}]
    set dis_w [tapcal::on_grid [expr {max([dict get $spec switch_w], $resistance / $limit)}]]

    set sizes [loop_sizes $spec [dict merge $sizes $devices [dict create \
        dis_w $dis_w dis_l $switch_l \
        sense_nw [dict get $spec sense_w] sense_pw [dict get $spec sense_pw] sense_l $switch_l \
        inv_nw [dict get $spec inv_nw] inv_pw [dict get $spec inv_pw] inv_l [dict get $spec inv_l] \
        bias_w $bias_w bias_l $bias_l \
        c_master [dict get $spec c_ramp] c_slave [dict get $spec c_ramp]]]]
    return [buffer_sizes $spec $sizes [tapcal::kit::corner tt]]
}

# Source of the conducting steering switch. Its gate is at ground, so the cascode drain
# sits one source-gate voltage above ground, read at the switch's own drain voltage (the
# ramp at full scale) and body bias, which depend on the node itself.
proc steer_node {spec sizes corner current} {
    set vdd [dict get $corner vdd]
    set vref [dict get $spec vref]
    set width [dict get $sizes steer_w]
    set node [expr {$vref + 0.2}]
    for {set pass 0} {$pass < 30} {incr pass} {
        set steer [tapcal::devices::biased $corner pfet [dict get $sizes steer_l] [expr {$current / $width}] \
            [expr {max($node - $vref, [lindex $tapcal::devices::drains 0])}] [expr {$vdd - $node}] $width]
        set node [dict get $steer vgs]
    }
    return [list $node [dict get $steer vth] [expr {[dict get $steer gm] * $width}] [expr {[dict get $steer gds] * $width}]]
}

# The sizes, failing without writing when the source's noise at full scale would exceed its
# bound at any CI corner
proc size {spec} {
    set sizes [sizes $spec]
    loop_limits $spec $sizes
    buffer_limits $spec $sizes
    foreach corner [tapcal::kit::ci_corners] {
        set noise [dict get [predict $spec $sizes $corner [calibrated_ratio $spec $sizes $corner]] noise]
        if {$noise >= [dict get $spec src_noise]} {
            tapcal::fail "the source's noise at full scale would be [format %.3f [expr {$noise * 1e3}]] mV at [dict get $corner name],\
                over the [format %.3f [expr {[dict get $spec src_noise] * 1e3}]] mV of spec(src_noise); nothing written"
        }
    }
    return $sizes
}

# Predicted headroom at the headroom corner and noise at every CI corner, from the tables
proc report {spec sizes} {
    loop_report $spec $sizes
    buffer_report $spec $sizes
    set corner [headroom_corner $spec]
    set ratio [dict get $spec trim_high]
    set point [predict $spec $sizes $corner $ratio]
    puts "predicted saturation margins at [label $corner], $ratio times the nominal current"
    puts [format "%-10s %9s %9s %9s %9s" node fixed trim cascode vout_max]
    puts [format "%-10.3f %9.3f %9.3f %9.3f %9.3f" [dict get $point steer_node] [dict get $point margin_fix] \
        [dict get $point margin_trim] [dict get $point margin_casc] [dict get $point vout_max]]
    puts "predicted noise of the source at full scale, at the current that calibrates each corner"
    puts [format "%-10s %9s %12s" corner ratio "noise (mV)"]
    foreach corner [tapcal::kit::ci_corners] {
        set ratio [calibrated_ratio $spec $sizes $corner]
        set noise [dict get [predict $spec $sizes $corner $ratio] noise]
        puts [format "%-10s %9.3f %12.4f" [dict get $corner name] $ratio [expr {$noise * 1e3}]]
    }
}

# The current that ramps the slave's capacitor to full scale in N clocks at a corner, as a
# fraction of the nominal current
proc calibrated_ratio {spec sizes corner} {
    set capacitance [tapcal::kit::mim_capacitance [tapcal::kit::mim_side [dict get $sizes c_slave]] [dict get $corner cap]]
    return [expr {$capacitance * [dict get $spec vref] / ([dict get $spec count] * [dict get $spec tclk] * [nominal_current $spec])}]
}

# Noise of a series stack of devices from that of one device of the same gm and a single
# length. The thermal floor is the same, and the flicker part above it falls with the
# square of the count, because the stack has that many times the gate area.
proc stack_noise {psd count} {
    set floor [tcl::mathfunc::min {*}$psd]
    set bottom [lsearch -exact $psd $floor]
    set result {}
    foreach value $psd index [lsearch -all $psd *] {
        if {$index < $bottom} {
            set value [expr {$floor + ($value - $floor) / ($count * $count)}]
        }
        lappend result $value
    }
    return $result
}

# The trim device is drawn as two parallel fingers, one in each flank, and the kit's models
# are binned in width, so every copy of it is two fingers too
proc trim_finger {sizes} {
    set width [dict get $sizes trim_w]
    set finger [expr {round($width / 2 * 100.0) / 100.0}]
    if {abs(2 * $finger - $width) > 1e-9} {
        tapcal::fail "trim_w = $width does not split into two fingers on the 10 nm grid"
    }
    return [format %.2f $finger]
}

# Share of the cascode's own current noise that reaches its drain. The source's output
# conductance degenerates it, and the loop gain 1 + gm_c / gds_source divides it in power.
proc cascode_share {gm_cascode gds_source} {
    if {$gm_cascode <= 0 || $gds_source <= 0} {
        tapcal::fail "a cascode with gm $gm_cascode and a source with gds $gds_source have no noise share"
    }
    return [expr {1.0 / (1.0 + $gm_cascode / $gds_source) ** 2}]
}

# Operating point of the source at a fraction of the nominal current, from the tables.
# The cascode and the conducting steering switch are read at their own drain voltage and
# body bias, which depend on each other, so they are found by a fixed number of passes.
# The trim device carries what the fixed device does not, and nothing at the bottom of
# the range.
proc predict {spec sizes corner ratio} {
    variable stack
    set nominal [nominal_current $spec]
    set current [expr {$ratio * $nominal}]
    set fixed [expr {[dict get $spec trim_low] * $nominal}]
    set trim [expr {max(0.0, $current - $fixed)}]
    set vdd [dict get $corner vdd]

    set bias [tapcal::devices::at_current $corner pfet [dict get $sizes bias_l] [expr {$fixed / [dict get $sizes bias_w]}]]
    set vbc [expr {$vdd - [dict get $bias vgs]}]
    lassign [steer_node $spec $sizes $corner $current] node vth gm_steer gds_steer

    set casc_l [dict get $sizes casc_l]
    set casc_w [dict get $sizes casc_w]
    set vds_src 0.2
    for {set pass 0} {$pass < 30} {incr pass} {
        set cascode [tapcal::devices::biased $corner pfet $casc_l [expr {$current / $casc_w}] \
            [expr {$vdd - $vds_src - $node}] $vds_src $casc_w]
        set vds_src [expr {$vdd - $vbc - [dict get $cascode vgs]}]
    }
    set vds_casc [expr {$vdd - $vds_src - $node}]

    # source devices at their own drain voltage
    set result [dict create current $current vbc $vbc vds_src $vds_src steer_node $node steer_vth $vth \
        gm_steer $gm_steer gds_steer $gds_steer \
        vsg_casc [dict get $cascode vgs] vdsat_casc [dict get $cascode vdsat] \
        gm_casc [expr {[dict get $cascode gm] * $casc_w}] gds_casc [expr {[dict get $cascode gds] * $casc_w}] \
        margin_casc [expr {$vds_casc - [dict get $cascode vdsat]}]]
    set gds_source 0.0
    set copied 0.0
    set psd {}
    foreach name {fix trim} part [list $fixed $trim] {
        if {$part <= 0} {
            dict set result vsg_$name {}
            dict set result margin_$name {}
            continue
        }
        set count [expr {$name eq "fix" ? $stack : 1}]
        set width [expr {[dict get $sizes ${name}_w] / $count}]
        set table [expr {$name eq "trim" ? [trim_finger $sizes] : $width}]
        set length [dict get $sizes ${name}_l]
        set point [tapcal::devices::biased $corner pfet $length [expr {$part / $width}] $vds_src 0 $table]

        # The bench's diode copy sets the gate at its own drain voltage, the largest of the
        # tables, and the device carries what that gate gives at the source's drain voltage.
        set diode [tapcal::devices::biased $corner pfet $length [expr {$part / $width}] \
            [lindex $tapcal::devices::drains end] 0 $table]
        set copied [expr {$copied + [tapcal::devices::current_at $corner pfet $length [dict get $diode vgs] $vds_src 0 $table] \
            * $width / $table}]
        dict set result vsg_$name [dict get $diode vgs]
        dict set result margin_$name [expr {$vds_src - [dict get $point vdsat]}]
        set gds_source [expr {$gds_source + [dict get $point gds] * $width}]
        set noise [tapcal::devices::noise $corner pfet $length [expr {$part / $width}] $table]
        set noise [stack_noise [lmap value $noise {expr {$value * $width / $table}}] $count]
        if {![llength $psd]} {
            set psd $noise
        } else {
            set psd [lmap a $psd b $noise {expr {$a + $b}}]
        }
    }

    dict set result current $copied
    dict set result gds_source $gds_source

    # The cascode passes the source devices' noise and current, and its own noise is
    # divided by the loop gain of the source's output resistance, 1 + gm_c / gds_source.
    set share [cascode_share [dict get $result gm_casc] $gds_source]
    set noise [tapcal::devices::noise $corner pfet $casc_l [expr {$current / $casc_w}] $casc_w]
    set psd [lmap a $psd b $noise {expr {$a + $b * $share}}]
    set capacitance [tapcal::kit::mim_capacitance [tapcal::kit::mim_side [dict get $sizes c_slave]] [dict get $corner cap]]
    set period [expr {[dict get $spec count] * [dict get $spec tclk]}]
    dict set result psd $psd
    dict set result noise [tapcal::noise::endpoint $tapcal::devices::noise_frequencies $psd $period $capacitance]

    # highest ramp before the cascode leaves saturation, with the switch in triode below it
    set top [expr {$vdd - $vds_src - [dict get $cascode vdsat]}]
    set drain [lindex $tapcal::devices::drains 0]
    set body [tapcal::devices::nearest $tapcal::devices::bodies [expr {$vdd - $top}]]
    set on [tapcal::devices::at_vgs $corner pfet [dict get $sizes steer_l] $top $drain $body [dict get $sizes steer_w]]
    dict set result vout_max [expr {$top - $current * $drain / ([dict get $on id] * [dict get $sizes steer_w])}]
    return $result
}

# Sizing of the ramp channel from hand equations and the gm/ID tables

namespace eval tapcal::size {
    # what the sizing reads from spec.tcl, and the range of each: integer, table (a length of
    # the device tables), or a closed range of numbers
    variable needs {
        vdd          {range 1.62 1.98}
        vref         {range 0.2 1.5}
        tclk         {range 1e-9 1e-5}
        count        {integer 2 1024}
        rst_time     {range 1e-9 1e-5}
        c_ramp       {range 0.1e-12 100e-12}
        trim_low     {range 0.1 1.0}
        trim_high    {range 1.0 4.0}
        src_gmid     {range 3 25}
        src_area     {range 1 1e5}
        src_stack    {integer 1 10}
        casc_gmid    {range 3 25}
        casc_l       table
        src_margin   {range 0 0.5}
        switch_l     table
        switch_w     {range 0.42 100}
        switch_drop  {range 0.001 0.2}
        inv_nw       {range 0.42 10}
        inv_pw       {range 0.42 10}
        inv_l        {range 0.15 10}
        bias_l       table
        edge_time    {range 0.1e-9 50e-9}
    }
}

# Every key present, a number and in its range, and no key that nothing reads
proc tapcal::size::check_spec {spec file} {
    variable needs
    if {![dict exists $spec kit]} {
        tapcal::fail "[tapcal::relative $file]: no spec(kit)"
    }
    dict for {key value} $spec {
        if {$key ne "kit" && ![dict exists $needs $key]} {
            tapcal::fail "[tapcal::where $file spec $key]: spec($key) is not a setting of the timer"
        }
    }
    dict for {key rule} $needs {
        if {![dict exists $spec $key]} {
            tapcal::fail "[tapcal::relative $file]: no spec($key)"
        }
        set value [dict get $spec $key]
        set where [tapcal::where $file spec $key]
        if {![tapcal::is_number $value]} {
            tapcal::fail "$where: spec($key) = '$value' is not a number"
        }
        lassign $rule kind low high
        switch -- $kind {
            table {
                if {[catch {tapcal::devices::grid_value $tapcal::devices::lengths $value length}]} {
                    tapcal::fail "$where: spec($key) = $value is not a length of the device tables ([join $tapcal::devices::lengths {, }])"
                }
            }
            integer {
                if {![string is integer -strict $value] || $value < $low || $value > $high} {
                    tapcal::fail "$where: spec($key) = $value is not a whole number from $low to $high"
                }
            }
            range {
                if {$value < $low || $value > $high} {
                    tapcal::fail "$where: spec($key) = $value is out of its range, $low to $high"
                }
            }
        }
    }
}

proc tapcal::size::nominal_current {spec} {
    dict with spec {
        return [expr {$c_ramp * $vref / ($count * $tclk)}]
    }
}

# Long devices in series act as one of their summed length, so the stack is sized as one device
proc tapcal::size::channel {spec corner} {
    set current [nominal_current $spec]
    set high [expr {[dict get $spec trim_high] * $current}]
    set stack [dict get $spec src_stack]
    set longest [tcl::mathfunc::max {*}$tapcal::devices::lengths]

    # current source stack
    set source [tapcal::devices::at_gmid $corner pfet $longest [dict get $spec src_gmid]]
    set aspect [expr {$current / ([dict get $source id] * $longest)}]
    set length [expr {sqrt([dict get $spec src_area] / $aspect)}]
    set src_l [tapcal::on_grid [expr {min($length / $stack, $longest)}]]
    set src_w [tapcal::on_grid [expr {$aspect * $src_l * $stack}]]

    # cascode, sized at the top of the tuning range
    set casc_l [dict get $spec casc_l]
    set cascode [tapcal::devices::at_gmid $corner pfet $casc_l [dict get $spec casc_gmid]]
    set casc_w [tapcal::on_grid [expr {max(0.42, $high / [dict get $cascode id])}]]

    # switches: the steering pair drops little, the discharge empties C in a fifth of reset
    set switch_l [dict get $spec switch_l]
    set on [tapcal::devices::at_vgs $corner pfet $switch_l [dict get $spec vdd]]
    set resistance [expr {[dict get $on vdsat] / (2.0 * [dict get $on id])}]
    set steer_w [tapcal::on_grid [expr {max([dict get $spec switch_w], $high * $resistance / [dict get $spec switch_drop])}]]
    set on [tapcal::devices::at_vgs $corner nfet $switch_l [dict get $spec vdd]]
    set resistance [expr {[dict get $on vdsat] / (2.0 * [dict get $on id])}]
    set limit [expr {[dict get $spec rst_time] / (5.0 * [dict get $spec c_ramp])}]
    set dis_w [tapcal::on_grid [expr {max([dict get $spec switch_w], $resistance / $limit)}]]

    # cascode bias diode, which holds the stack at its saturation voltage plus margin
    set casc_vsg [dict get [tapcal::devices::at_gmid $corner pfet $casc_l [dict get $spec casc_gmid]] vgs]
    set bias_vsg [expr {$casc_vsg + [dict get $source vdsat] + [dict get $spec src_margin]}]
    set bias_l [dict get $spec bias_l]
    set bias [tapcal::devices::at_vgs $corner pfet $bias_l $bias_vsg]
    set bias_w [tapcal::on_grid [expr {max(0.42, $current / [dict get $bias id])}]]

    return [dict create src_w $src_w src_l $src_l casc_w $casc_w casc_l $casc_l \
        steer_w $steer_w steer_l $switch_l dis_w $dis_w dis_l $switch_l \
        sense_nw [dict get $spec switch_w] sense_pw [dict get $spec switch_w] sense_l $switch_l \
        inv_nw [dict get $spec inv_nw] inv_pw [dict get $spec inv_pw] inv_l [dict get $spec inv_l] \
        bias_w $bias_w bias_l $bias_l \
        c_master [dict get $spec c_ramp] c_slave [dict get $spec c_ramp]]
}

proc tapcal::size::file {} {
    return [tapcal::path design timer sizes.tcl]
}

proc tapcal::size::write {sizes} {
    set lines [list "# Generated by tapcal size from design/timer/spec.tcl and the tt device table; do not edit"]
    foreach key [lsort [dict keys $sizes]] {
        lappend lines "set sizes($key) [dict get $sizes $key]"
    }
    tapcal::write_file [file] [join $lines \n]\n
}

# The committed sizes, read in a safe interpreter
proc tapcal::size::read {{file {}}} {
    if {$file eq ""} {
        set file [file]
    }
    set sizes [tapcal::read_settings $file sizes]
    foreach {key value} $sizes {
        if {![tapcal::is_number $value] || $value <= 0} {
            tapcal::fail "[tapcal::relative $file]: sizes($key) = '$value' is not a positive number"
        }
    }
    foreach key {src_w src_l casc_w casc_l steer_w steer_l dis_w dis_l sense_nw sense_pw sense_l
            inv_nw inv_pw inv_l bias_w bias_l c_master c_slave} {
        if {![dict exists $sizes $key]} {
            tapcal::fail "[tapcal::relative $file]: no sizes($key)"
        }
    }
    return $sizes
}

proc tapcal::size::command {arguments} {
    set spec [tapcal::block_spec size $arguments]
    set sizes [channel $spec [tapcal::kit::corner tt]]
    write $sizes
    puts "wrote [tapcal::relative [file]]"
    report $spec $sizes
}

# Predicted headroom and current at every corner, from the tables
proc tapcal::size::report {spec sizes} {
    puts "predicted at the nominal current, and vout_max at [dict get $spec trim_high] times it"
    puts [format "%-8s %9s %9s %9s %9s" corner vsg_src vdsat_src vbc vout_max]
    foreach corner [tapcal::kit::ci_corners] {
        set point [predict $spec $sizes $corner 1.0]
        set high [predict $spec $sizes $corner [dict get $spec trim_high]]
        puts [format "%-8s %9.3f %9.3f %9.3f %9.3f" [dict get $corner name] \
            [dict get $point vsg_src] [dict get $point vdsat_src] [dict get $point vbc] [dict get $high vout_max]]
    }
}

# Operating point of the channel at a fraction of the nominal current, from the tables.
# The cascode and the conducting steering switch are read at their own drain voltage and
# body bias, which depend on each other, so they are found by a fixed number of passes.
proc tapcal::size::predict {spec sizes corner ratio} {
    set current [expr {$ratio * [nominal_current $spec]}]
    set stack [dict get $spec src_stack]
    set longest [tcl::mathfunc::max {*}$tapcal::devices::lengths]
    set vdd [dict get $corner vdd]
    set vref [dict get $spec vref]

    # the stack as one device of the longest table length, scaled in width
    set width [expr {[dict get $sizes src_w] * $longest / ([dict get $sizes src_l] * $stack)}]
    set source [tapcal::devices::at_current $corner pfet $longest [expr {$current / $width}]]
    set bias [tapcal::devices::at_current $corner pfet [dict get $sizes bias_l] [expr {$current / [dict get $sizes bias_w]}]]
    set vbc [expr {$vdd - [dict get $bias vgs]}]

    # The conducting steering switch has its gate at ground, so its source, the cascode
    # drain, sits one source-gate voltage above ground. Its drain is the dump node at vref.
    set casc_l [dict get $sizes casc_l]
    set steer_l [dict get $sizes steer_l]
    set vds_src [dict get $source vdsat]
    set node [expr {$vref + 0.2}]
    for {set pass 0} {$pass < 30} {incr pass} {
        set steer [tapcal::devices::biased $corner pfet $steer_l [expr {$current / [dict get $sizes steer_w]}] \
            [expr {max($node - $vref, [lindex $tapcal::devices::drains 0])}] [expr {$vdd - $node}] [dict get $sizes steer_w]]
        set node [dict get $steer vgs]
        set cascode [tapcal::devices::biased $corner pfet $casc_l [expr {$current / [dict get $sizes casc_w]}] \
            [expr {$vdd - $vds_src - $node}] $vds_src [dict get $sizes casc_w]]
        set vds_src [expr {$vdd - $vbc - [dict get $cascode vgs]}]
    }
    set vds_casc [expr {$vdd - $vds_src - $node}]

    # highest output before the cascode leaves saturation
    set vout_max [expr {$vdd - $vds_src - [dict get $cascode vdsat]}]

    return [dict create current $current vsg_src [dict get $source vgs] vdsat_src [dict get $source vdsat] \
        gm_src [expr {[dict get $source gm] * $width}] \
        vsg_casc [dict get $cascode vgs] vdsat_casc [dict get $cascode vdsat] \
        gm_casc [expr {[dict get $cascode gm] * [dict get $sizes casc_w]}] \
        gds_casc [expr {[dict get $cascode gds] * [dict get $sizes casc_w]}] \
        vbc $vbc vds_src $vds_src vout_max $vout_max steer_node $node steer_vth [dict get $steer vth] \
        margin_casc [expr {$vds_casc - [dict get $cascode vdsat]}]]
}


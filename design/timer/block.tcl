# The timer's own Tcl for Tapcal: sizing, cells and the runs of its check

variable here [file dirname [file normalize [info script]]]
source [file join $here sizing.tcl]
source [file join $here loop.tcl]
source [file join $here buffer.tcl]
source [file join $here check.tcl]

# Cells and the template of each, in the order tapcal netlist writes them
proc netlist_cells {} {
    return {source source ramp_m ramp ramp_s ramp core core trim trim integrator integrator
        buffer_s buffer buffer_m buffer buffer_open buffer}
}

# Sizes of one cell, with a ramp cell's own capacitor drawn as a square
proc cell_values {sizes cell} {
    set values [dict merge $sizes [dict create cell $cell trim_finger [trim_finger $sizes]]]
    switch -- $cell {
        ramp_m {
            dict set values c_side [tapcal::kit::mim_side [dict get $sizes c_master]]
        }
        ramp_s {
            dict set values c_side [tapcal::kit::mim_side [dict get $sizes c_slave]]
        }
        integrator {
            dict set values cint_side [tapcal::kit::mim_side [dict get $sizes c_int]]
            dict set values caz_side [tapcal::kit::mim_side [dict get $sizes c_az]]
        }
        buffer_s - buffer_m - buffer_open {
            dict set values b_cc_side [tapcal::kit::mim_side [dict get $sizes b_cc]]

            # the benches' open-loop copy brings the inverting input out
            dict set values fb [expr {$cell eq "buffer_open" ? "inn" : "out"}]
            dict set values fb_port [expr {$cell eq "buffer_open" ? "inn" : ""}]
        }
    }
    return $values
}

# Parameters that the benches read: the sizes of the bias copies, the nominal current and the
# full-scale time of a ramp
proc bench_parameters {spec sizes} {
    set lines {}
    foreach key {fix_w fix_l trim_w trim_l bias_w bias_l} {
        lappend lines ".param $key=[dict get $sizes $key]"
    }
    lappend lines ".param trim_finger=[trim_finger $sizes]"
    lappend lines ".param inom=[nominal_current $spec] trim_low=[dict get $spec trim_low] ibias=[dict get $spec ibias]"
    lappend lines ".param ramp_time=[expr {[dict get $spec count] * [dict get $spec tclk]}]"
    lappend lines ".param b_cload=[dict get $spec b_cload]"
    return $lines
}

# Cell, generator and mirror flag, with the core last because it places the others
proc layout_cells {} {
    return {
        source source_layout.tcl 0
        ramp_s ramp_layout.tcl   0
        ramp_m ramp_layout.tcl   1
        core   core_layout.tcl   0
        trim   trim_layout.tcl   0
        integrator integrator_layout.tcl 0
        buffer_s buffer_layout.tcl 0
        buffer_m buffer_layout.tcl 1
    }
}

# What a generator reads of the sizes: the cell's own, without the capacitances and the
# bench's bias copy
proc layout_values {sizes cell} {
    set values [cell_values $sizes $cell]
    foreach key {cell c_master c_slave c_int c_az b_cc fb fb_port} {
        dict unset values $key
    }
    if {$cell ne "trim"} {
        foreach key {bias_w bias_l trim_finger} {
            dict unset values $key
        }
    }
    return $values
}

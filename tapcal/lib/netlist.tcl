# Templates with named sizes, filled into numeric netlists

namespace eval tapcal::netlist {}

proc tapcal::netlist::fill {template values} {
    set text [tapcal::read_file $template]
    set missing {}
    foreach name [lsort -unique [regexp -all -inline {\{[a-z_]+\}} $text]] {
        set key [string trim $name \{\}]
        if {![dict exists $values $key]} {
            lappend missing $key
        }
    }
    if {[llength $missing]} {
        tapcal::fail "[tapcal::relative $template]: no value for [join $missing {, }]"
    }
    set map {}
    dict for {key value} $values {
        lappend map "{$key}" $value
    }
    return [string map $map $text]
}

# Sizes of one cell, with a ramp cell's own capacitor drawn as a square
proc tapcal::netlist::values {sizes cell} {
    set values [dict merge $sizes [dict create cell $cell]]
    switch -- $cell {
        ramp_m {
            dict set values c_side [tapcal::kit::mim_side [dict get $sizes c_master]]
        }
        ramp_s {
            dict set values c_side [tapcal::kit::mim_side [dict get $sizes c_slave]]
        }
    }
    return $values
}

# The cells of the timer and the template of each
proc tapcal::netlist::cells {} {
    return {source source ramp_m ramp ramp_s ramp core core}
}

proc tapcal::netlist::command {arguments} {
    if {[llength $arguments] != 1} {
        tapcal::fail "usage: tapcal netlist BLOCK"
    }
    tapcal::block [lindex $arguments 0]
    set sizes [tapcal::size::read]
    foreach {cell template} [cells] {
        set text [fill [tapcal::path design timer $template.spice.tpl] [values $sizes $cell]]
        set file [tapcal::path build netlist $cell.spice]
        tapcal::write_file $file $text
        puts "wrote [tapcal::relative $file]"
    }

    # sizes that the benches' bias devices copy
    set lines [list "* sizes for the benches, written by tapcal netlist"]
    foreach key {fix_w fix_l trim_w trim_l bias_w bias_l} {
        lappend lines ".param $key=[dict get $sizes $key]"
    }
    set spec [tapcal::load_spec timer]
    lappend lines ".param inom=[tapcal::size::nominal_current $spec] trim_low=[dict get $spec trim_low]"
    set file [tapcal::path build netlist sizes.spice]
    tapcal::write_file $file [join $lines \n]\n
    puts "wrote [tapcal::relative $file]"
}

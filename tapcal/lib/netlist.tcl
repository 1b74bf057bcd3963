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

# Sizes of one channel, with its own capacitor drawn as a square
proc tapcal::netlist::channel_values {sizes cell} {
    set capacitance [dict get $sizes [expr {$cell eq "channel_m" ? "c_master" : "c_slave"}]]
    set values [dict merge $sizes [dict create cell $cell c_side [tapcal::kit::mim_side $capacitance]]]
    return $values
}

proc tapcal::netlist::command {arguments} {
    if {[llength $arguments] != 1} {
        tapcal::fail "usage: tapcal netlist BLOCK"
    }
    tapcal::block [lindex $arguments 0]
    set sizes [tapcal::size::read]
    set template [tapcal::path design timer channel.spice.tpl]
    foreach cell {channel_m channel_s} {
        set text [fill $template [channel_values $sizes $cell]]
        set file [tapcal::path build netlist $cell.spice]
        tapcal::write_file $file $text
        puts "wrote [tapcal::relative $file]"
    }

    # sizes that the benches' bias devices copy
    set lines [list "* sizes for the benches, written by tapcal netlist"]
    foreach key {src_w src_l bias_w bias_l} {
        lappend lines ".param $key=[dict get $sizes $key]"
    }
    set file [tapcal::path build netlist sizes.spice]
    tapcal::write_file $file [join $lines \n]\n
    puts "wrote [tapcal::relative $file]"
}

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

# Every cell of a block from its template, and the parameters that its benches read
proc tapcal::netlist::command {arguments} {
    if {[llength $arguments] != 1} {
        tapcal::fail "usage: tapcal netlist BLOCK"
    }
    set block [lindex $arguments 0]
    set namespace [tapcal::blocks::load $block]
    set folder [set ${namespace}::folder]
    set sizes [tapcal::size::read $block]
    foreach {cell template} [${namespace}::netlist_cells] {
        set text [fill [file join $folder $template.spice.tpl] [${namespace}::cell_values $sizes $cell]]
        set file [tapcal::path build netlist $cell.spice]
        tapcal::write_file $file $text
        puts "wrote [tapcal::relative $file]"
    }

    set lines [list "* sizes for the benches, written by tapcal netlist"]
    lappend lines {*}[${namespace}::bench_parameters [tapcal::load_spec $block] $sizes]
    set file [tapcal::path build netlist sizes.spice]
    tapcal::write_file $file [join $lines \n]\n
    puts "wrote [tapcal::relative $file]"
}

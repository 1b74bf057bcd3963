# A block's own Tcl, from design/BLOCK/block.tcl, in a namespace of its own

namespace eval tapcal::blocks {
    # what every block defines
    variable interface {spec_settings size_settings size report netlist_cells cell_values bench_parameters
        layout_cells layout_values check}
}

proc tapcal::blocks::known {} {
    set names {}
    foreach file [glob -nocomplain -directory [tapcal::path design] */block.tcl] {
        lappend names [file tail [file dirname $file]]
    }
    return [lsort $names]
}

# Loads a block once and returns its namespace. A folder other than design/BLOCK serves the
# tests.
proc tapcal::blocks::load {name {folder {}}} {
    variable interface
    if {![regexp {^[a-z][a-z0-9_]*$} $name]} {
        tapcal::fail "'$name' is not a block name"
    }
    set namespace ::tapcal::block::$name
    if {$folder eq ""} {
        if {[namespace exists $namespace]} {
            return $namespace
        }
        set folder [tapcal::path design $name]
        if {![file isdirectory $folder]} {
            tapcal::fail "unknown block '$name' (known: [join [known] {, }])"
        }
    }
    set file [file join $folder block.tcl]
    if {![file isfile $file]} {
        tapcal::fail "[tapcal::relative $file]: no such file"
    }
    if {[namespace exists $namespace]} {
        namespace delete $namespace
    }
    namespace eval $namespace [list variable folder [file normalize $folder]]
    if {[catch {namespace eval $namespace [list source $file]} message options]} {
        namespace delete $namespace
        set place [tapcal::relative $file]
        if {[regexp {\(file "([^"]*)" line ([0-9]+)\)} [dict get $options -errorinfo] -> path line]} {
            set place "[tapcal::relative $path]:$line"
        }
        tapcal::fail "$place: [lindex [split $message \n] 0]"
    }
    set missing {}
    foreach command $interface {
        if {[info procs ${namespace}::$command] eq ""} {
            lappend missing $command
        }
    }
    if {[llength $missing]} {
        namespace delete $namespace
        tapcal::fail "[tapcal::relative $file]: no procedure [join $missing {, }]"
    }
    return $namespace
}

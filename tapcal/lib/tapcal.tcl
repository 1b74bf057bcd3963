# Command dispatch

package require cmdline

namespace eval tapcal {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable usage {usage: tapcal COMMAND ?options?
  devices ?-force?            gm/ID tables of the core devices at every corner
  size BLOCK                  sizes from design/BLOCK/spec.tcl into design/BLOCK/sizes.tcl
  netlist BLOCK               numeric netlists under build/netlist
  layout BLOCK ?-sizes FILE?  Magic layouts under build/mag and build/gds, from another size file if given
  check BLOCK                 every prediction beside ngspice at every corner
  converge ?-g G? ?-slew V? ?-tau S? ...
                              cycles of ready and of settling from the loop model
  measure ramp ?-fullscale V? FILE ...
                              slope, pedestal and INL of ramps written by wrdata
  measure noise ?-time S? LOG RAW
                              output noise at full scale from the noise bench's log and raw file}
}

proc tapcal::main {argv} {
    variable usage
    set command [lindex $argv 0]
    set arguments [lrange $argv 1 end]
    set table {
        devices devices::command
        size size::command
        netlist netlist::command
        layout layout::command
        check check::command
        converge loop::command
        measure measure::command
    }
    if {$command eq ""} {
        puts stderr $usage
        return 2
    }
    if {![dict exists $table $command]} {
        puts stderr "tapcal: unknown command '$command'"
        puts stderr $usage
        return 2
    }

    # Every failure ends in one line. An error that Tapcal did not raise itself names the
    # procedure it came from instead of printing the whole stack.
    if {[catch {[dict get $table $command] $arguments} message options]} {
        set message [lindex [split [string trim $message] \n] 0]
        if {[dict get $options -errorcode] eq "TAPCAL"} {
            puts stderr "tapcal $command: $message"
        } else {
            set where ""
            regexp {\(procedure "([^"]+)" line (\d+)\)} [dict get $options -errorinfo] -> procedure line
            if {[info exists procedure]} {
                set where " (in $procedure, line $line)"
            }
            puts stderr "tapcal $command: internal error: $message$where"
        }
        return 1
    }
    return 0
}

# The spec of a block, its keys checked against the block's own ranges
proc tapcal::load_spec {block {file {}}} {
    set namespace [blocks::load $block]
    if {$file eq ""} {
        set file [file join [set ${namespace}::folder] spec.tcl]
    }
    set result [read_settings $file spec]
    if {![dict exists $result kit]} {
        fail "[relative $file]: no spec(kit)"
    }
    size::check_values [dict remove $result kit] [${namespace}::spec_settings] $file spec "the $block"
    return $result
}

# The block that a command names, its spec with the kit checked, and the device tables made
proc tapcal::block_spec {command arguments} {
    if {[llength $arguments] != 1} {
        fail "usage: tapcal $command BLOCK"
    }
    set block [lindex $arguments 0]
    set namespace [blocks::load $block]
    set spec [load_spec $block]
    kit::check [dict get $spec kit]
    devices::command {}
    return [list $block $namespace $spec]
}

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

# Blocks that the tool knows, and the spec file of each
proc tapcal::block {name} {
    switch -- $name {
        timer {
            return timer
        }
    }
    fail "unknown block '$name' (known: timer)"
}

proc tapcal::load_spec {block {file {}}} {
    if {$file eq ""} {
        set file [path design $block spec.tcl]
    }
    set result [read_settings $file spec]
    size::check_spec $result $file
    return $result
}

# The spec of the block a command names, with its kit checked and the device tables made
proc tapcal::block_spec {command arguments} {
    if {[llength $arguments] != 1} {
        fail "usage: tapcal $command BLOCK"
    }
    set spec [load_spec [block [lindex $arguments 0]]]
    kit::check [dict get $spec kit]
    devices::command {}
    return $spec
}

# Magic layouts of the timer's cells, drawn by the generators in design/timer

namespace eval tapcal::layout {
    # Cell, generator and mirror flag, with the core last because it places the others
    variable cells {
        source source_layout.tcl 0
        ramp_s ramp_layout.tcl   0
        ramp_m ramp_layout.tcl   1
        core   core_layout.tcl   0
    }
}

proc tapcal::layout::params {cell mirror sizes} {
    set values [tapcal::netlist::values $sizes $cell]
    set lines [list "# resolved sizes of $cell, written by tapcal layout" "set cell $cell" "set mirror $mirror"]
    set pairs {}
    foreach key [lsort [dict keys $values]] {
        if {$key ni {cell c_master c_slave bias_w bias_l}} {
            lappend pairs $key [dict get $values $key]
        }
    }
    lappend lines "array set size [list $pairs]"
    set file [tapcal::path build layout $cell.tcl]
    tapcal::write_file $file [join $lines \n]\n
    return $file
}

proc tapcal::layout::command {arguments} {
    variable cells
    set file ""
    if {[llength $arguments] == 3 && [lindex $arguments 1] eq "-sizes"} {
        set file [file normalize [lindex $arguments 2]]
    } elseif {[llength $arguments] != 1} {
        tapcal::fail "usage: tapcal layout BLOCK ?-sizes FILE?"
    }
    tapcal::block [lindex $arguments 0]
    tapcal::require_tool magic
    set sizes [tapcal::size::read $file]
    set rc [file join [file dirname [tapcal::kit::folder]] magic sky130A.magicrc]
    foreach {cell generator mirror} $cells {
        set script [tapcal::path design timer $generator]
        set params [params $cell $mirror $sizes]
        set log [tapcal::path build layout $cell.log]
        set gds [tapcal::path build gds $cell.gds]
        file delete $gds

        # the kit's magicrc finds the kit through PDK_ROOT, which may be unset here
        set command [list sh -c {cd "$1" && PDK_ROOT="$6" exec magic -dnull -noconsole -rcfile "$2" "$3" "$4" > "$5" 2>&1 < /dev/null} \
            sh [tapcal::root] $rc [tapcal::relative $script] [tapcal::relative $params] $log [tapcal::kit::pdk_root]]
        if {[catch {exec {*}$command} message]} {
            set prefix "[file rootname $generator]: "
            foreach line [split [tapcal::read_file $log] \n] {
                if {[string first $prefix $line] == 0} {
                    set message [string range $line [string length $prefix] end]
                }
            }
            tapcal::fail "magic failed on $cell: [string trim $message]; see [tapcal::relative $log]"
        }
        if {![file isfile $gds]} {
            tapcal::fail "magic wrote no [tapcal::relative $gds] for $cell; see [tapcal::relative $log]"
        }
        puts "wrote [tapcal::relative $gds]"
    }
}

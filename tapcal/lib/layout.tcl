# Magic layouts of the channels, drawn by design/timer/channel_layout.tcl

namespace eval tapcal::layout {}

proc tapcal::layout::params {cell sizes} {
    set values [tapcal::netlist::channel_values $sizes $cell]
    set lines [list "# resolved sizes of $cell, written by tapcal layout" "set cell $cell"]
    lappend lines "set mirror [expr {$cell eq "channel_m"}]"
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
    if {[llength $arguments] != 1} {
        tapcal::fail "usage: tapcal layout BLOCK"
    }
    tapcal::block [lindex $arguments 0]
    tapcal::require_tool magic
    set sizes [tapcal::size::read]
    set rc [file join [file dirname [tapcal::kit::folder]] magic sky130A.magicrc]
    set script [tapcal::path design timer channel_layout.tcl]
    foreach cell {channel_m channel_s} {
        set params [params $cell $sizes]
        set log [tapcal::path build layout $cell.log]
        # the kit's magicrc finds the kit through PDK_ROOT, which may be unset here
        set command [list sh -c {cd "$1" && PDK_ROOT="$6" exec magic -dnull -noconsole -rcfile "$2" "$3" "$4" > "$5" 2>&1 < /dev/null} \
            sh [tapcal::root] $rc [tapcal::relative $script] [tapcal::relative $params] $log [tapcal::kit::pdk_root]]
        if {[catch {exec {*}$command} message]} {
            tapcal::fail "magic failed on $cell: [string trim $message]; see [tapcal::relative $log]"
        }
        set gds [tapcal::path build gds $cell.gds]
        if {![file isfile $gds] || [file mtime $gds] < [file mtime $params]} {
            tapcal::fail "magic wrote no fresh [tapcal::relative $gds]; see [tapcal::relative $log]"
        }
        puts "wrote [tapcal::relative $gds]"
    }
}

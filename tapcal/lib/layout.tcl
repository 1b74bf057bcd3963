# Magic layouts of a block's cells, drawn by the generators in its folder

namespace eval tapcal::layout {}

proc tapcal::layout::params {folder cell mirror values} {
    set lines [list "# resolved sizes of $cell, written by tapcal layout" "set cell $cell" "set mirror $mirror"]
    set pairs {}
    foreach key [lsort [dict keys $values]] {
        lappend pairs $key [dict get $values $key]
    }
    lappend lines "array set size [list $pairs]"
    set file [file join $folder $cell.tcl]
    tapcal::write_file $file [join $lines \n]\n
    return $file
}

# Every cell is drawn under build/layout/draw, whose build/mag and build/gds take the place
# of the project's only when every cell was drawn, so a failed run leaves the earlier views.
proc tapcal::layout::command {arguments} {
    set file ""
    if {[llength $arguments] == 3 && [lindex $arguments 1] eq "-sizes"} {
        set file [file normalize [lindex $arguments 2]]
    } elseif {[llength $arguments] != 1} {
        tapcal::fail "usage: tapcal layout BLOCK ?-sizes FILE?"
    }
    set block [lindex $arguments 0]
    set namespace [tapcal::blocks::load $block]
    set sizes [tapcal::size::read $block $file]
    tapcal::require_tool magic
    set rc [file join [file dirname [tapcal::kit::folder]] magic sky130A.magicrc]
    set logs [tapcal::path build layout]
    set draw [file join $logs draw]
    file delete -force $draw
    file mkdir $draw
    foreach {cell generator mirror} [${namespace}::layout_cells] {
        set script [file join [set ${namespace}::folder] $generator]
        set params [params $logs $cell $mirror [${namespace}::layout_values $sizes $cell]]
        set log [file join $logs $cell.log]
        set gds [file join $draw build gds $cell.gds]

        # the kit's magicrc finds the kit through PDK_ROOT, which may be unset here
        set command [list sh -c {cd "$1" && PDK_ROOT="$6" exec magic -dnull -noconsole -rcfile "$2" "$3" "$4" > "$5" 2>&1 < /dev/null} \
            sh $draw $rc $script $params $log [tapcal::kit::pdk_root]]
        if {[catch {exec {*}$command} message]} {
            set prefix "[file rootname $generator]: "
            foreach line [split [tapcal::read_file $log] \n] {
                if {[string first $prefix $line] == 0} {
                    set message [string range $line [string length $prefix] end]
                }
            }
            tapcal::fail "magic failed on $cell: [string trim $message]; see [tapcal::relative $log]; the earlier views stay"
        }
        if {![file isfile $gds]} {
            tapcal::fail "magic wrote no gds for $cell; see [tapcal::relative $log]; the earlier views stay"
        }
    }

    foreach folder {mag gds} {
        set old [tapcal::path build $folder]
        file delete -force $old
        file rename [file join $draw build $folder] $old
    }
    foreach {cell generator mirror} [${namespace}::layout_cells] {
        puts "wrote [tapcal::relative [tapcal::path build gds $cell.gds]]"
    }
}

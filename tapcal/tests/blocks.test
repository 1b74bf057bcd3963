# A block's own Tcl: loading from its folder, and what a broken folder does

test blocks-load-1 {the timer loads and defines every procedure that Tapcal calls} {
    set namespace [tapcal::blocks::load timer]
    set missing {}
    foreach command $tapcal::blocks::interface {
        if {[info procs ${namespace}::$command] eq ""} {
            lappend missing $command
        }
    }
    list $namespace $missing
} {::tapcal::block::timer {}}

test blocks-load-2 {an unknown block fails with one line naming the known ones} -body {
    tapcal::blocks::load nokit_block
} -returnCodes error -result {unknown block 'nokit_block' (known: timer)}

test blocks-load-3 {a block name that is not a plain word fails} -body {
    tapcal::blocks::load ../timer
} -returnCodes error -result {'../timer' is not a block name}

test blocks-load-4 {a block folder without its Tcl fails, naming the file} -body {
    tapcal::blocks::load no_tcl [file join $cases blocks no_tcl]
} -returnCodes error -result {tests/cases/blocks/no_tcl/block.tcl: no such file}

test blocks-load-5 {a block whose Tcl fails while it is read fails with its file and line} -body {
    tapcal::blocks::load garbled [file join $cases blocks garbled]
} -returnCodes error -result {tests/cases/blocks/garbled/block.tcl:7: invalid command name "nokit_command"}

test blocks-load-6 {a block that leaves out procedures fails, naming them, and leaves no namespace} {
    list [catch {tapcal::blocks::load partial [file join $cases blocks partial]} message] $message \
        [namespace exists ::tapcal::block::partial]
} {1 {tests/cases/blocks/partial/block.tcl: no procedure report, netlist_cells, cell_values, bench_parameters, layout_cells, layout_values, check} 0}

test blocks-load-7 {a garbled block's message is one line on the command line} -body {
    command_line size nokit_block
} -result {1 {tapcal size: unknown block 'nokit_block' (known: timer)}}

# The layout of a copy of the sizes, with one line changed
proc blocks_sizes {name from to} {
    set file [tapcal::path build tests sizes_$name.tcl]
    set text [tapcal::read_file [tapcal::path design timer sizes.tcl]]
    if {[string first $from $text] < 0} {
        error "sizes.tcl has no '$from'"
    }
    tapcal::write_file $file [string map [list $from $to] $text]
    return $file
}

proc blocks_views {} {
    set result {}
    foreach file [lsort [glob -nocomplain [tapcal::path build mag *.mag] [tapcal::path build gds *.gds]]] {
        set channel [open $file rb]
        lappend result [tapcal::relative $file] [read $channel]
        close $channel
    }
    return $result
}

test blocks-layout-1 {a size outside its range or an unknown size fails before Magic starts} -body {
    set short [blocks_sizes short "set sizes(steer_l) 0.5" "set sizes(steer_l) 0.1"]
    set unknown [blocks_sizes unknown "set sizes(steer_w) 1" "set sizes(steer_w) 1\nset sizes(steer_ww) 1"]
    list [command_line layout timer -sizes $short] [command_line layout timer -sizes $unknown]
} -match glob -result {{1 {tapcal layout: *sizes_short.tcl:*: sizes(steer_l) = 0.1 is out of its range, 0.15 to 100}} {1 {tapcal layout: *sizes_unknown.tcl:*: sizes(steer_ww) is not a setting of the timer}}}

# A 0.1 pF slave capacitor is inside its range, and too small to cover the ramp cell's
# switches, so Magic fails on ramp_s, the second cell drawn
test blocks-layout-2 {a layout that fails on its second cell leaves the earlier views byte for byte} -body {
    lassign [command_line layout timer] code output
    if {$code} {
        error "the committed sizes do not draw: $output"
    }
    set before [blocks_views]
    set small [blocks_sizes small "set sizes(c_slave) 2.0e-12" "set sizes(c_slave) 0.1e-12"]
    lassign [command_line layout timer -sizes $small] code output
    list $code [regexp {magic failed on ramp_s} $output] [expr {[llength $before] > 0 && [blocks_views] eq $before}]
} -result {1 1 1}

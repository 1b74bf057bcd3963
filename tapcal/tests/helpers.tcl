# Child processes for the tests, read by all.tcl ahead of the test files

# Exit code and output (stderr included) of a command; an exec failure other than an exit
# code is passed on
proc child_run {args} {
    if {![catch {exec {*}$args 2>@1} output options]} {
        return [list 0 $output]
    }
    lassign [dict get $options -errorcode] kind process code
    if {$kind ne "CHILDSTATUS"} {
        return -options $options $output
    }
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $code $output]
}

proc command_line {args} {
    child_run [info nameofexecutable] [tapcal::path tapcal tapcal] {*}$args
}

# Child processes and simulator files for the tests, read by all.tcl ahead of the test files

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

# A raw file of tests/cases/noise_deck.sp. The deck runs on the first call only. A failed
# run is kept, and every later call fails with its message instead of running ngspice again.
proc noise_deck_file {name} {
    global noise_deck_run
    if {![info exists noise_deck_run]} {
        set code [catch {
            set header [tapcal::kit::header [tapcal::kit::corner tt]]
            set deck [tapcal::ngspice::deck [tapcal::path tests cases noise_deck.sp] $header]
            tapcal::ngspice::run case_noise_deck $deck
        } message options]
        set noise_deck_run [list $code $message $options]
    }
    lassign $noise_deck_run code message options
    if {$code} {
        return -options $options $message
    }
    return [tapcal::path build runs case_noise_deck $name]
}

# The timer's own Tcl, which most tests call
tapcal::blocks::load timer

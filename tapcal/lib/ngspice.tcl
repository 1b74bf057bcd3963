# Runs ngspice in parallel, with one thread and a separate folder per run

namespace eval tapcal::ngspice {
    variable init {set num_threads=1
set ngbehavior=hsa
set ng_nomodcheck
set norefvalue
set numdgt=10
}
    variable running 0
    variable finished
}

# A fresh run folder under build/runs; the old one is emptied first
proc tapcal::ngspice::folder {name} {
    set folder [tapcal::path build runs $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

proc tapcal::ngspice::prepare {name deck} {
    variable init
    set folder [folder $name]
    tapcal::write_file [file join $folder deck.sp] $deck
    tapcal::write_file [file join $folder .spiceinit] $init
    return $folder
}

# Runs every {name deck} pair and returns {name text} of each log
proc tapcal::ngspice::batch {jobs {parallel {}}} {
    variable running
    variable finished
    tapcal::require_tool ngspice
    if {$parallel eq ""} {
        set parallel [tapcal::cores]
    }
    set queue {}
    foreach {name deck} $jobs {
        lappend queue $name [prepare $name $deck]
    }
    array unset finished
    set running 0
    set waiting $queue
    while {[llength $waiting] || $running} {
        while {[llength $waiting] && $running < $parallel} {
            lassign $waiting name folder
            set waiting [lrange $waiting 2 end]
            start $name $folder
        }
        vwait [namespace current]::running
    }
    set results {}
    foreach {name folder} $queue {
        set log [file join $folder run.log]
        if {$finished($name) ne "ok"} {
            tapcal::fail "ngspice failed in [tapcal::relative $folder] ($finished($name)); see [tapcal::relative $log]"
        }
        set text [tapcal::read_file $log]
        errors $text [tapcal::relative $log]
        lappend results $name $text
    }
    return $results
}

proc tapcal::ngspice::start {name folder} {
    variable running
    set command [list sh -c {cd "$1" && exec ngspice -b deck.sp > run.log 2>&1} sh $folder]
    set channel [open |$command r]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list [namespace current]::done $name $channel]
    incr running
}

proc tapcal::ngspice::done {name channel} {
    variable running
    variable finished
    read $channel
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    if {[catch {close $channel} message]} {
        set finished($name) "exit: [string trim $message]"
    } else {
        set finished($name) ok
    }
    incr running -1
}

proc tapcal::ngspice::run {name deck} {
    return [dict get [batch [list $name $deck] 1] $name]
}

# ngspice reports trouble in a handful of forms and may still exit 0
proc tapcal::ngspice::errors {text where} {
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp {^Error\M} $line] || [regexp {failed!$} $line] || [regexp {^warning, can't find model} $line]
                || [regexp {^Simulation interrupted} $line]} {
            tapcal::fail "$where: $line"
        }
    }
}

# Values printed as 'name = number'; a name may be printed more than once
proc tapcal::ngspice::values {text where wanted} {
    set found {}
    foreach line [split $text \n] {
        if {![regexp {^\s*([^\s=]+)\s*=\s*(\S+)} $line -> name value]} {
            continue
        }
        set name [string tolower $name]
        if {$name ni $wanted} {
            continue
        }
        if {![tapcal::is_number $value]} {
            tapcal::fail "$where: $name = '$value' is not a number"
        }
        dict lappend found $name [expr {double($value)}]
    }
    foreach name $wanted {
        if {![dict exists $found $name]} {
            tapcal::fail "$where: no value of $name"
        }
    }
    return $found
}

# Title line, then our header, then the rest of a bench deck with $ROOT filled in
proc tapcal::ngspice::deck {bench header} {
    set text [string map [list \$ROOT [tapcal::root]] [tapcal::read_file $bench]]
    set lines [split $text \n]
    return [join [list [lindex $lines 0] $header {*}[lrange $lines 1 end]] \n]
}

# Line of the Nth value printed under a name, counted from 1; 0 when there is none
proc tapcal::ngspice::value_line {text wanted {count 1}} {
    set number 0
    set seen 0
    foreach line [split $text \n] {
        incr number
        if {[regexp {^\s*([^\s=]+)\s*=} $line -> name] && [string tolower $name] eq $wanted && [incr seen] == $count} {
            return $number
        }
    }
    return 0
}

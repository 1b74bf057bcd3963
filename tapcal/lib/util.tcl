# Errors, files and numbers shared by every command

namespace eval tapcal {}

proc tapcal::fail {message} {
    return -code error -errorcode TAPCAL $message
}

proc tapcal::root {} {
    variable root
    return $root
}

proc tapcal::path {args} {
    return [file join [root] {*}$args]
}

proc tapcal::relative {name} {
    set top [root]/
    if {[string first $top $name] == 0} {
        return [string range $name [string length $top] end]
    }
    return $name
}

proc tapcal::read_file {name} {
    if {![file isfile $name]} {
        fail "[relative $name]: no such file"
    }
    set channel [open $name r]
    set text [read $channel]
    close $channel
    return $text
}

# Written through a temporary file, so a failed step never leaves half a file
proc tapcal::write_file {name text} {
    file mkdir [file dirname $name]
    set temporary $name.part
    set channel [open $temporary w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $temporary $name
}

# Finite decimal numbers only, since Tcl reads NaN, Inf, 1e400 and 0x10 as doubles too
proc tapcal::is_number {text} {
    if {![regexp {^\s*[-+]?([0-9]+[.]?[0-9]*|[.][0-9]+)([eE][-+]?[0-9]+)?\s*$} $text]
            || [catch {expr {double($text)}} value]} {
        return 0
    }
    return [expr {abs($value) < 1e308}]
}

# SPICE values with engineering suffixes, as 1.125u or 2p
proc tapcal::number {text} {
    set text [string trim [string tolower $text]]
    if {[is_number $text]} {
        return [expr {double($text)}]
    }
    array set scale {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {[regexp {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])[a-z]*$} $text -> mantissa suffix]
            && [is_number $mantissa]} {
        return [expr {$mantissa * $scale($suffix)}]
    }
    fail "'$text' is not a number"
}

proc tapcal::cores {} {
    if {[catch {exec nproc} count] || ![string is integer -strict $count] || $count < 1} {
        return 1
    }
    return $count
}

proc tapcal::require_tool {name} {
    array unset ::auto_execs $name
    if {[auto_execok $name] eq ""} {
        fail "the tool $name is not on PATH"
    }
}

# Round to 10 nm, in um. The kit's Magic generators centre each device on its origin,
# so a size on the 5 nm grid alone would put an edge off it.
proc tapcal::on_grid {value} {
    return [format %.2f [expr {round($value / 0.01) * 0.01}]]
}

# A Tcl file of settings: comments and 'set NAME(key) value' commands only, so a loop or a
# command substitution fails with its line instead of running. A key set twice fails too,
# since one line must hold it. What is left runs in a safe interpreter.
proc tapcal::read_settings {file name} {
    set text [read_file $file]
    set seen {}
    set commands {}
    set command ""
    set number 0
    foreach line [split $text \n] {
        incr number
        if {$command eq ""} {
            set first $number
        }
        append command $line \n
        if {![info complete $command]} {
            continue
        }
        set body [string trim $command]
        set command ""
        if {$body eq "" || [string index $body 0] eq "#"} {
            continue
        }
        if {![regexp "^set\\s+${name}\\((\[A-Za-z0-9_.\]+)\\)\\s+(\\S.*)\$" $body -> key value]
                || [string first "\[" $value] >= 0} {
            fail "[relative $file]:$first: only 'set ${name}(key) value' lines may stand here"
        }
        if {[dict exists $seen $key]} {
            fail "[relative $file]:$first: ${name}($key) is set again, after line [dict get $seen $key]"
        }
        dict set seen $key $first
        lappend commands $first $body
    }
    if {$command ne ""} {
        fail "[relative $file]:$first: the command that starts here is not complete"
    }

    set interpreter [interp create -safe]
    foreach {line body} $commands {
        if {[catch {$interpreter eval $body} message]} {
            interp delete $interpreter
            fail "[relative $file]:$line: $message"
        }
    }
    set result [$interpreter eval [list array get ::$name]]
    interp delete $interpreter
    return $result
}

# Line of a settings file that sets name(key), for messages; 0 when none does
proc tapcal::setting_line {file name key} {
    set number 0
    foreach line [split [read_file $file] \n] {
        incr number
        if {[regexp "^\\s*set\\s+:*${name}\\(\\s*[string map {. \\.} $key]\\s*\\)" $line]} {
            return $number
        }
    }
    return 0
}

proc tapcal::where {file name key} {
    set line [setting_line $file $name $key]
    if {$line} {
        return [relative $file]:$line
    }
    return [relative $file]
}

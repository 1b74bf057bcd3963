# A block whose Tcl stops on a command that does not exist

proc spec_settings {} {
    return {}
}

set ranges [nokit_command vdd]

# gm/ID tables of the core devices, from DC sweeps at every corner

package require csv

namespace eval tapcal::devices {
    variable lengths {0.15 0.5 1 2 4 8 20}
    variable width 10
    variable fields {id gm gds vth vdsat cgg}
    variable types {nfet pfet nfet_body pfet_body nfet_near pfet_near}
    variable near 0.3
    variable body 0.5
    variable tables
}

proc tapcal::devices::model {type} {
    return sky130_fd_pr__[lindex [split $type _] 0]_01v8
}

# Every length of each type in one deck. Drains sit at half the supply, the _body types have
# their bulk reverse biased (body effect of stacked devices) and the _near types have their
# drains close to saturation (output conductance of cascodes).
proc tapcal::devices::deck {corner} {
    variable lengths
    variable width
    variable fields
    variable types
    variable body
    variable near
    set lines [list "* gm/ID sweep, corner [dict get $corner name]" [tapcal::kit::header $corner]]
    lappend lines "Vdd vdd 0 {vdd}" "Vgn gn 0 0" "Vgp gp 0 0" "Vdn dn 0 {vdd/2}" "Vdp dp 0 {vdd/2}"
    lappend lines "Egp gpp 0 vdd gp 1" "Vbn bn 0 -$body" "Vbp bp vdd $body"
    lappend lines "Vdnn dnn 0 $near" "Vdpn dpn vdd -$near"
    set bulk {nfet 0 pfet vdd nfet_body bn pfet_body bp nfet_near 0 pfet_near vdd}
    set drain {nfet dn pfet dp nfet_body dn pfet_body dp nfet_near dnn pfet_near dpn}
    foreach type $types {
        set columns($type) {}
        foreach length $lengths {
            set name x[string map {_body b _near n} $type][string map {. p} $length]
            if {[string match nfet* $type]} {
                lappend lines "$name [dict get $drain $type] gn 0 [dict get $bulk $type] [model $type] w=$width l=$length"
            } else {
                lappend lines "$name [dict get $drain $type] gpp vdd [dict get $bulk $type] [model $type] w=$width l=$length"
            }
            foreach field $fields {
                lappend columns($type) @m.$name.m[model $type]\[$field\]
            }
        }
    }
    lappend lines .control
    foreach type $types {
        set source [expr {[string match nfet* $type] ? "Vgn" : "Vgp"}]
        lappend lines "save $columns($type)" "dc $source 0 1.8 0.01" "wrdata $type.dat $columns($type)" "alter $source dc = 0"
    }
    lappend lines "echo sweep = 1" .endc .end
    return [join $lines \n]
}

proc tapcal::devices::file_of {corner} {
    return [tapcal::path build devices [dict get $corner name].csv]
}

proc tapcal::devices::command {arguments} {
    set force [expr {"-force" in $arguments}]
    set jobs {}
    foreach corner [tapcal::kit::ci_corners] {
        if {$force || ![file isfile [file_of $corner]]} {
            lappend jobs devices_[dict get $corner name] [deck $corner]
            set wanted([dict get $corner name]) $corner
        }
    }
    if {![llength $jobs]} {
        puts "device tables are cached in build/devices"
        return
    }
    foreach {name text} [tapcal::ngspice::batch $jobs] {
        set corner $wanted([string range $name 8 end])
        tapcal::ngspice::values $text "build/runs/$name/run.log" sweep
        write_table $corner [tapcal::path build runs $name]
        puts "wrote [tapcal::relative [file_of $corner]]"
    }
}

# wrdata gives a sweep column before each vector
proc tapcal::devices::write_table {corner folder} {
    variable lengths
    variable width
    variable fields
    set rows [list [csv::join [list type l w vgs {*}$fields]]]
    variable types
    foreach type $types {
        set data [tapcal::read_file [file join $folder $type.dat]]
        set count 0
        foreach line [split [string trim $data] \n] {
            set words [regexp -all -inline {\S+} $line]
            set expected [expr {2 * [llength $lengths] * [llength $fields]}]
            if {[llength $words] != $expected} {
                tapcal::fail "[tapcal::relative $folder]/$type.dat: a line has [llength $words] numbers, not $expected"
            }
            set vgs [lindex $words 0]
            set index 1
            foreach length $lengths {
                set row [list $type $length $width $vgs]
                foreach field $fields {
                    lappend row [expr {abs([lindex $words $index])}]
                    incr index 2
                }
                lappend rows [csv::join $row]
            }
            incr count
        }
        if {$count < 100} {
            tapcal::fail "[tapcal::relative $folder]/$type.dat: only $count sweep points"
        }
    }
    tapcal::write_file [file_of $corner] [join $rows \n]\n
}

# Rows of one type and length, ordered by gate voltage
proc tapcal::devices::rows {corner type length} {
    variable tables
    variable fields
    set key [dict get $corner name],$type,$length
    if {[info exists tables($key)]} {
        return $tables($key)
    }
    set file [file_of $corner]
    if {![file isfile $file]} {
        tapcal::fail "[tapcal::relative $file]: no device table; run tapcal devices first"
    }
    set rows {}
    set number 0
    foreach line [split [string trim [tapcal::read_file $file]] \n] {
        incr number
        if {$number == 1} {
            continue
        }
        set row [csv::split $line]
        if {[llength $row] != 4 + [llength $fields]} {
            tapcal::fail "[tapcal::relative $file]:$number: can't read '$line'"
        }
        foreach value [lrange $row 1 end] {
            if {![tapcal::is_number $value]} {
                tapcal::fail "[tapcal::relative $file]:$number: '$value' is not a number"
            }
        }
        if {[lindex $row 0] eq $type && [lindex $row 1] == $length} {
            lappend rows [lrange $row 3 end]
        }
    }
    if {[llength $rows] < 2} {
        tapcal::fail "[tapcal::relative $file]: no $type rows at L = $length"
    }
    set tables($key) $rows
    return $rows
}

# Operating point at a given gm/ID, per um of width: {vgs id gm gds vth vdsat cgg}
# gm/ID falls as the gate voltage rises, so the first crossing from weak inversion is taken.
proc tapcal::devices::at_gmid {corner type length gmid} {
    variable width
    set previous {}
    foreach row [rows $corner $type $length] {
        lassign $row vgs id gm
        if {$id <= 1e-12} {
            continue
        }
        set ratio [expr {$gm / $id}]
        if {$previous ne "" && $ratio <= $gmid && [lindex $previous end] > $gmid} {
            set lower [lrange $previous 0 end-1]
            set fraction [expr {([lindex $previous end] - $gmid) / ([lindex $previous end] - $ratio)}]
            set result {}
            foreach a $lower b $row {
                lappend result [expr {$a + $fraction * ($b - $a)}]
            }
            return [per_width $result]
        }
        set previous [concat $row $ratio]
    }
    tapcal::fail "gm/ID of $gmid is out of the table of $type at L = $length, corner [dict get $corner name]"
}

# Operating point at a gate voltage, per um of width
proc tapcal::devices::at_vgs {corner type length vgs} {
    set previous {}
    foreach row [rows $corner $type $length] {
        if {$previous ne "" && [lindex $row 0] >= $vgs && [lindex $previous 0] <= $vgs} {
            set fraction [expr {($vgs - [lindex $previous 0]) / ([lindex $row 0] - [lindex $previous 0])}]
            set result {}
            foreach a $previous b $row {
                lappend result [expr {$a + $fraction * ($b - $a)}]
            }
            return [per_width $result]
        }
        set previous $row
    }
    tapcal::fail "a gate voltage of $vgs V is out of the table of $type at L = $length"
}

proc tapcal::devices::per_width {row} {
    variable width
    lassign $row vgs id gm gds vth vdsat cgg
    return [dict create vgs $vgs id [expr {$id / $width}] gm [expr {$gm / $width}] \
        gds [expr {$gds / $width}] vth $vth vdsat $vdsat cgg [expr {$cgg / $width}]]
}

# Threshold shift at a reverse body bias, from the square-root law fitted to the _body table
proc tapcal::devices::vth_shift {corner type length vgs reverse} {
    variable body
    set phi 0.8
    set plain [dict get [at_vgs $corner $type $length $vgs] vth]
    set biased [dict get [at_vgs $corner ${type}_body $length $vgs] vth]
    set scale [expr {(sqrt($phi + max($reverse, 0.0)) - sqrt($phi)) / (sqrt($phi + $body) - sqrt($phi))}]
    return [expr {($biased - $plain) * $scale}]
}

# Output conductance per um at a drain voltage, from the _near and the half-supply tables
# (log-linear, and carried on a little below the _near drain voltage)
proc tapcal::devices::gds_at {corner type length vgs vds} {
    variable near
    set middle [expr {[dict get $corner vdd] / 2.0}]
    set low [dict get [at_vgs $corner ${type}_near $length $vgs] gds]
    set high [dict get [at_vgs $corner $type $length $vgs] gds]
    set fraction [expr {max(-0.5, min(1.0, ($vds - $near) / ($middle - $near)))}]
    return [expr {exp(log($low) + $fraction * (log($high) - log($low)))}]
}

# Gate overlap capacitance per um, taken as half the gate capacitance of an off device
proc tapcal::devices::overlap {corner type length} {
    return [expr {[dict get [at_vgs $corner $type $length 0.0] cgg] / 2.0}]
}

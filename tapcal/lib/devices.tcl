# gm/ID tables of the core devices, from DC sweeps at every corner

package require csv

namespace eval tapcal::devices {
    variable lengths {0.15 0.5 1 2 4 8 20}
    variable width 10
    variable fields {id gm gds vth vdsat cgg}
    variable tables
}

proc tapcal::devices::model {type} {
    return sky130_fd_pr__${type}_01v8
}

# Every length of both types in one deck; drains at half the supply
proc tapcal::devices::deck {corner} {
    variable lengths
    variable width
    variable fields
    set lines [list "* gm/ID sweep, corner [dict get $corner name]" [tapcal::kit::header $corner]]
    lappend lines "Vdd vdd 0 {vdd}" "Vgn gn 0 0" "Vgp gp 0 0" "Vdn dn 0 {vdd/2}" "Vdp dp 0 {vdd/2}"
    lappend lines "Egp gpp 0 vdd gp 1"
    set saves {}
    set columns {}
    foreach type {nfet pfet} {
        foreach length $lengths {
            set name x[string index $type 0][string map {. p} $length]
            if {$type eq "nfet"} {
                lappend lines "$name dn gn 0 0 [model $type] w=$width l=$length"
            } else {
                lappend lines "$name dp gpp vdd vdd [model $type] w=$width l=$length"
            }
            foreach field $fields {
                set vector @m.$name.m[model $type]\[$field\]
                lappend saves $vector
                lappend columns $vector
            }
        }
    }
    lappend lines .control "save [join $saves]" "dc Vgn 0 1.8 0.01 " "alter Vgp dc = 0"
    lappend lines "wrdata nfet.dat [join [lrange $columns 0 [expr {[llength $columns] / 2 - 1}]]]"
    lappend lines "dc Vgp 0 1.8 0.01" "wrdata pfet.dat [join [lrange $columns [expr {[llength $columns] / 2}] end]]"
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
    foreach type {nfet pfet} {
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

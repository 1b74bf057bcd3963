# gm/ID tables of the core devices, from DC sweeps at every corner

namespace eval tapcal::devices {
    variable lengths {0.15 0.5 1 2 4 8 20}
    variable fields {id gm gds vth vdsat cgg}

    # Every length is swept at each width, drain voltage and reverse body bias below. The
    # kit's models are binned in width, so a 1 um switch differs from a 10 um device by
    # some 60 mV of threshold, and each device is read from the table nearest its width.
    variable widths {1 10}
    variable drains {0.05 0.1 0.2 0.3 0.45 0.9}
    variable bodies {0 0.3 0.6 0.9}

    # the plain tables, at half the supply on the drain and no body bias
    variable points {nfet {nfet 0.9 0} pfet {pfet 0.9 0}}
    variable tables
}

proc tapcal::devices::model {type} {
    return sky130_fd_pr__${type}_01v8
}

proc tapcal::devices::tag {value} {
    return [string map {. p} $value]
}

# One gate sweep per polarity, with every device of the grid. Drain and bulk voltages are
# magnitudes, applied the other way round for the PMOS.
proc tapcal::devices::deck {corner} {
    variable lengths
    variable widths
    variable fields
    variable drains
    variable bodies
    set lines [list "* gm/ID sweep, corner [dict get $corner name]" [tapcal::kit::header $corner]]
    lappend lines "Vdd vdd 0 {vdd}" "Vgn gn 0 0" "Vgp gp 0 0" "Egp gpp 0 vdd gp 1"
    foreach drain $drains {
        lappend lines "Vdn[tag $drain] dn[tag $drain] 0 $drain" "Vdp[tag $drain] dp[tag $drain] vdd -$drain"
    }
    foreach body $bodies {
        lappend lines "Vbn[tag $body] bn[tag $body] 0 -$body" "Vbp[tag $body] bp[tag $body] vdd $body"
    }
    foreach polarity {nfet pfet} {
        set letter [string index $polarity 0]
        foreach width $widths {
            foreach drain $drains {
                foreach body $bodies {
                    set group $polarity,$width,$drain,$body
                    set columns($group) {}
                    foreach length $lengths {
                        set name x$letter[tag $length]w[tag $width]d[tag $drain]b[tag $body]
                        if {$polarity eq "nfet"} {
                            lappend lines "$name dn[tag $drain] gn 0 bn[tag $body] [model $polarity] w=$width l=$length"
                        } else {
                            lappend lines "$name dp[tag $drain] gpp vdd bp[tag $body] [model $polarity] w=$width l=$length"
                        }
                        foreach field $fields {
                            lappend columns($group) @m.$name.m[model $polarity]\[$field\]
                        }
                    }
                }
            }
        }
    }
    lappend lines .control
    foreach polarity {nfet pfet} {
        set source [expr {$polarity eq "nfet" ? "Vgn" : "Vgp"}]
        set groups [lsort [array names columns $polarity,*]]

        # one save line per group, because ngspice drops a save line that is too long
        foreach group $groups {
            lappend lines "save $columns($group)"
        }
        lappend lines "dc $source 0 1.8 0.01"
        foreach group $groups {
            lappend lines "wrdata [data_file $group] $columns($group)"
        }
        lappend lines "alter $source dc = 0"
    }
    lappend lines "echo sweep = 1" .endc .end
    return [join $lines \n]
}

proc tapcal::devices::data_file {group} {
    lassign [split $group ,] polarity width drain body
    return ${polarity}_w[tag $width]_d[tag $drain]_b[tag $body].dat
}

# One table file per corner, polarity and width, so that a lookup reads only its own
proc tapcal::devices::file_of {corner polarity width} {
    return [tapcal::path build devices [dict get $corner name]_${polarity}_w[tag $width].csv]
}

proc tapcal::devices::files_of {corner} {
    variable widths
    set files {}
    foreach polarity {nfet pfet} {
        foreach width $widths {
            lappend files [file_of $corner $polarity $width]
        }
    }
    return $files
}

proc tapcal::devices::key_of {corner} {
    return [tapcal::path build devices [dict get $corner name].key]
}

# What a table was made from: the ngspice version, every model file the corner reads and
# the sweep deck itself. Another kit, simulator or sweep never reuses an old table.
proc tapcal::devices::key {corner} {
    tapcal::require_tool ngspice
    tapcal::require_tool md5sum
    if {[catch {exec ngspice -v < /dev/null} text] || ![regexp {ngspice-(\S+)} $text -> version]} {
        tapcal::fail "can't read the version of ngspice: [lindex [split [string trim $text] \n] 0]"
    }
    set text [deck $corner]
    set files {}
    foreach line [split $text \n] {
        if {[regexp {^\.include\s+(\S+)} $line -> file]} {
            lappend files $file
        }
    }
    if {[catch {exec md5sum {*}$files} sums]} {
        tapcal::fail "can't read the model files of corner [dict get $corner name]: [lindex [split $sums \n] 0]"
    }
    set deck [lindex [exec md5sum << $text] 0]
    return "ngspice $version\n$sums\n$deck deck\n"
}

proc tapcal::devices::cached {corner key} {
    foreach file [list {*}[files_of $corner] [key_of $corner]] {
        if {![file isfile $file]} {
            return 0
        }
    }
    return [expr {[tapcal::read_file [key_of $corner]] eq $key}]
}

proc tapcal::devices::command {arguments} {
    variable tables
    set force 0
    foreach argument $arguments {
        if {$argument ne "-force"} {
            tapcal::fail "unknown argument '$argument' (usage: tapcal devices ?-force?)"
        }
        set force 1
    }
    set jobs {}
    foreach corner [tapcal::kit::ci_corners] {
        set name [dict get $corner name]
        set keys($name) [key $corner]
        if {$force || ![cached $corner $keys($name)]} {
            lappend jobs devices_$name [deck $corner]
            set wanted($name) $corner
        }
    }
    if {![llength $jobs]} {
        puts "device tables are cached in build/devices"
        return
    }
    foreach {job text} [tapcal::ngspice::batch $jobs] {
        set name [string range $job 8 end]
        set corner $wanted($name)
        tapcal::ngspice::values $text "build/runs/$job/run.log" sweep
        file delete [key_of $corner]
        write_table $corner [tapcal::path build runs $job]
        tapcal::write_file [key_of $corner] $keys($name)
        array unset tables $name,*
        puts "wrote the [dict get $corner name] tables in build/devices"
    }
}

# wrdata gives a sweep column before each vector
proc tapcal::devices::write_table {corner folder} {
    variable lengths
    variable widths
    variable fields
    variable drains
    variable bodies
    set expected [expr {2 * [llength $lengths] * [llength $fields]}]
    foreach polarity {nfet pfet} {
        foreach width $widths {
            set rows [list [join [list type l w vds vsb vgs {*}$fields] ,]]
            foreach drain $drains {
                foreach body $bodies {
                    set file [file join $folder [data_file $polarity,$width,$drain,$body]]
                    set count 0
                    foreach line [split [string trim [tapcal::read_file $file]] \n] {
                        set words [regexp -all -inline {\S+} $line]
                        if {[llength $words] != $expected} {
                            tapcal::fail "[tapcal::relative $file]: a line has [llength $words] numbers, not $expected"
                        }
                        set vgs [lindex $words 0]
                        set index 1
                        foreach length $lengths {
                            set row [list $polarity $length $width $drain $body $vgs]
                            foreach field $fields {
                                lappend row [expr {abs([lindex $words $index])}]
                                incr index 2
                            }
                            lappend rows [join $row ,]
                        }
                        incr count
                    }
                    if {$count < 100} {
                        tapcal::fail "[tapcal::relative $file]: only $count sweep points"
                    }
                }
            }
            tapcal::write_file [file_of $corner $polarity $width] [join $rows \n]\n
        }
    }
}

# The rows of one polarity and table width of a corner, read once. The grid values are
# kept as written, and a line may hold digits, signs, points, exponents and commas only.
proc tapcal::devices::load {corner polarity width} {
    variable tables
    variable fields
    set name [dict get $corner name]
    if {[info exists tables($name,$polarity,$width)]} {
        return
    }
    set file [file_of $corner $polarity $width]
    if {![file isfile $file]} {
        tapcal::fail "[tapcal::relative $file]: no device table; run tapcal devices first"
    }
    set size [expr {6 + [llength $fields]}]
    set start [string length $polarity,]
    set number 1
    foreach line [lrange [split [string trim [tapcal::read_file $file]] \n] 1 end] {
        incr number
        set row [split $line ,]
        if {[llength $row] != $size || [lindex $row 0] ne $polarity || [lindex $row 2] ne $width
                || [regexp {[^-+0-9.eE,]} [string range $line $start end]]} {
            tapcal::fail "[tapcal::relative $file]:$number: can't read '$line'"
        }
        foreach value [lrange $row 1 end] {
            if {![string is double -strict $value]} {
                tapcal::fail "[tapcal::relative $file]:$number: '$value' is not a number"
            }
        }
        lappend tables($name,[join [lrange $row 0 4] ,]) [lrange $row 5 end]
    }
    if {$number < 2} {
        tapcal::fail "[tapcal::relative $file]: no rows"
    }
    set tables($name,$polarity,$width) 1
}

# The value of a grid as the tables write it
proc tapcal::devices::grid_value {grid value what} {
    foreach point $grid {
        if {$point == $value} {
            return $point
        }
    }
    tapcal::fail "$what $value is not in the device tables ([join $grid {, }])"
}

# The table width nearest a device's width, on a log scale
proc tapcal::devices::table_width {size} {
    variable widths
    set best [lindex $widths 0]
    foreach width $widths {
        if {abs(log($size / $width)) < abs(log($size / $best))} {
            set best $width
        }
    }
    return $best
}

# Rows of one grid point, ordered by gate voltage: the plain table of a type, or the one at
# a drain voltage and body bias of the grid, for a device of the given width
proc tapcal::devices::rows {corner type length {drain {}} {body {}} {size 10}} {
    variable tables
    variable points
    if {![dict exists $points $type]} {
        tapcal::fail "no device table named '$type'"
    }
    if {$drain eq ""} {
        lassign [dict get $points $type] type drain body
    }
    variable lengths
    variable drains
    variable bodies
    set width [table_width $size]
    load $corner $type $width
    set key [dict get $corner name],$type,[grid_value $lengths $length "a length of"],$width
    append key ,[grid_value $drains $drain "a drain voltage of"],[grid_value $bodies $body "a body bias of"]
    if {![info exists tables($key)] || [llength $tables($key)] < 2} {
        tapcal::fail "[tapcal::relative [file_of $corner $type $width]]: no rows at L = $length, |VDS| = $drain, VSB = $body"
    }
    return $tables($key)
}

# Operating point at a given gm/ID, per um of width: {vgs id gm gds vth vdsat cgg}
# gm/ID falls as the gate voltage rises, so the first crossing from weak inversion is taken.
proc tapcal::devices::at_gmid {corner type length gmid} {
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
            return [per_width $result 10]
        }
        set previous [concat $row $ratio]
    }
    tapcal::fail "gm/ID of $gmid is out of the table of $type at L = $length, corner [dict get $corner name]"
}

# Operating point at a gate voltage, per um of width
proc tapcal::devices::at_vgs {corner type length vgs {drain {}} {body {}} {size 10}} {
    set previous {}
    foreach row [rows $corner $type $length $drain $body $size] {
        if {$previous ne "" && [lindex $row 0] >= $vgs && [lindex $previous 0] <= $vgs} {
            set fraction [expr {($vgs - [lindex $previous 0]) / ([lindex $row 0] - [lindex $previous 0])}]
            set result {}
            foreach a $previous b $row {
                lappend result [expr {$a + $fraction * ($b - $a)}]
            }
            return [per_width $result [table_width $size]]
        }
        set previous $row
    }
    tapcal::fail "a gate voltage of $vgs V is out of the table of $type at L = $length"
}

# Operating point at a current per um of width. The current rises monotonically with the
# gate voltage, so the two rows around it are interpolated on a log scale of current.
proc tapcal::devices::at_current {corner type length density {drain {}} {body {}} {size 10}} {
    set width [table_width $size]
    set target [expr {$density * $width}]
    set previous {}
    foreach row [rows $corner $type $length $drain $body $size] {
        set id [lindex $row 1]
        if {$previous ne "" && $id >= $target && [lindex $previous 1] < $target && [lindex $previous 1] > 0} {
            set fraction [expr {log($target / [lindex $previous 1]) / log($id / [lindex $previous 1])}]
            set result {}
            foreach a $previous b $row {
                lappend result [expr {$a + $fraction * ($b - $a)}]
            }
            return [per_width $result $width]
        }
        set previous $row
    }
    tapcal::fail "$type at L = $length can't carry [format %.3g $density] A/um at corner [dict get $corner name]"
}

proc tapcal::devices::per_width {row width} {
    lassign $row vgs id gm gds vth vdsat cgg
    return [dict create vgs $vgs id [expr {$id / $width}] gm [expr {$gm / $width}] \
        gds [expr {$gds / $width}] vth $vth vdsat $vdsat cgg [expr {$cgg / $width}]]
}

# The two grid values around a voltage and the fraction of the way between them
proc tapcal::devices::bracket {grid value what} {
    if {$value < [lindex $grid 0] || $value > [lindex $grid end]} {
        tapcal::fail "$what of [format %.3f $value] V lies outside the device tables ([lindex $grid 0] to [lindex $grid end] V)"
    }
    for {set i 1} {$i < [llength $grid] - 1 && $value > [lindex $grid $i]} {incr i} {}
    set low [lindex $grid $i-1]
    set high [lindex $grid $i]
    return [list $low $high [expr {($value - $low) / ($high - $low)}]]
}

# Operating point of a device of a given width at a current per um, at its own drain
# voltage and reverse body bias, interpolated between the four grid points around them.
# The output conductance changes by decades near saturation, so it goes on a log scale.
proc tapcal::devices::biased {corner type length density drain body size} {
    variable drains
    variable bodies
    lassign [bracket $drains $drain "a drain voltage"] drain_low drain_high along
    lassign [bracket $bodies $body "a reverse body bias"] body_low body_high across
    set result {}
    foreach field {vgs id gm gds vth vdsat cgg} {
        dict set result $field 0.0
    }
    foreach drain_point [list $drain_low $drain_high] drain_weight [list [expr {1.0 - $along}] $along] {
        foreach body_point [list $body_low $body_high] body_weight [list [expr {1.0 - $across}] $across] {
            set weight [expr {$drain_weight * $body_weight}]
            set point [at_current $corner $type $length $density $drain_point $body_point $size]
            dict for {field value} $point {
                if {$field eq "gds"} {
                    set value [expr {log($value)}]
                }
                dict set result $field [expr {[dict get $result $field] + $weight * $value}]
            }
        }
    }
    dict set result gds [expr {exp([dict get $result gds])}]
    return $result
}

# Gate overlap capacitance per um, taken as half the gate capacitance of an off device
proc tapcal::devices::overlap {corner type length {size 10}} {
    return [expr {[dict get [at_vgs $corner $type $length 0.0 {} {} $size] cgg] / 2.0}]
}

# gm/ID tables of the core devices, from DC sweeps at every corner

namespace eval tapcal::devices {
    variable types {nfet pfet pfet_lvt}
    variable models {
        nfet sky130_fd_pr__nfet_01v8
        pfet sky130_fd_pr__pfet_01v8
        pfet_lvt sky130_fd_pr__pfet_01v8_lvt
    }

    # letter of each type in the device names of the decks
    variable letters {nfet n pfet p pfet_lvt l}

    # The kit has no lvt PMOS shorter than 0.35 um, so that type has its own list.
    variable lengths {0.15 0.5 1 2 4 8 20}
    variable own_lengths {pfet_lvt {0.35 0.5 1 2 4 8 20}}
    variable fields {id gm gds vth vdsat cgg}

    # Every length is swept at each width, drain voltage and reverse body bias below. The
    # kit's models are binned in width, so a 1 um switch differs from a 10 um device by
    # some 60 mV of threshold, and each device is read from the table nearest its width.
    # The lvt PMOS is binned from 0.42 to 1010 um, so it takes the same widths.
    variable widths {1 3 10}
    variable drains {0.05 0.1 0.15 0.2 0.3 0.45 0.9}
    variable bodies {0 0.3 0.6 0.9}

    # gate sweep of the DC tables: first, last and step, in V
    variable gates {0 1.8 0.01}

    # Drain current noise of each length and width, at one drain voltage and no body bias,
    # at gate voltages from the first to the second in steps of the third
    variable noise_drain 0.3
    variable noise_gates {0.3 1.8 0.025}
    variable noise_frequencies {}
    for {set exponent 2} {$exponent <= 18} {incr exponent} {
        lappend noise_frequencies [expr {10.0 ** ($exponent / 2.0)}]
    }

    # the plain tables, at half the supply on the drain and no body bias
    variable points {nfet {nfet 0.9 0} pfet {pfet 0.9 0} pfet_lvt {pfet_lvt 0.9 0}}
    variable tables
}

proc tapcal::devices::known {type} {
    variable types
    if {$type ni $types} {
        tapcal::fail "no device table named '$type'"
    }
}

proc tapcal::devices::model {type} {
    variable models
    known $type
    return [dict get $models $type]
}

proc tapcal::devices::letter {type} {
    variable letters
    known $type
    return [dict get $letters $type]
}

proc tapcal::devices::lengths_of {type} {
    variable lengths
    variable own_lengths
    known $type
    if {[dict exists $own_lengths $type]} {
        return [dict get $own_lengths $type]
    }
    return $lengths
}

proc tapcal::devices::tag {value} {
    return [string map {. p} $value]
}

# One gate sweep of every device of a type. Drain and bulk voltages are magnitudes, applied
# the other way round for the PMOS. We keep each type in a deck of its own because the
# sweep time of ngspice grows with the square of the devices in one circuit.
proc tapcal::devices::deck {corner polarity} {
    variable widths
    variable fields
    variable drains
    variable bodies
    variable gates
    set letter [letter $polarity]
    set model [model $polarity]
    set lines [list "* gm/ID sweep of $polarity, corner [dict get $corner name]" [tapcal::kit::header $corner]]
    lappend lines "Vdd vdd 0 {vdd}"
    if {$polarity eq "nfet"} {
        lappend lines "Vg g 0 0"
        foreach drain $drains {
            lappend lines "Vd[tag $drain] d[tag $drain] 0 $drain"
        }
        foreach body $bodies {
            lappend lines "Vb[tag $body] b[tag $body] 0 -$body"
        }
        set source 0
    } else {
        lappend lines "Vg gs 0 0" "Eg g 0 vdd gs 1"
        foreach drain $drains {
            lappend lines "Vd[tag $drain] d[tag $drain] vdd -$drain"
        }
        foreach body $bodies {
            lappend lines "Vb[tag $body] b[tag $body] vdd $body"
        }
        set source vdd
    }
    set groups {}
    foreach width $widths {
        foreach drain $drains {
            foreach body $bodies {
                set group $polarity,$width,$drain,$body
                set columns {}
                foreach length [lengths_of $polarity] {
                    set name x$letter[tag $length]w[tag $width]d[tag $drain]b[tag $body]
                    lappend lines "$name d[tag $drain] g $source b[tag $body] $model w=$width l=$length"
                    foreach field $fields {
                        lappend columns @m.$name.m$model\[$field\]
                    }
                }
                lappend groups $group $columns
            }
        }
    }

    # one save line per group, because ngspice drops a save line that is too long
    lappend lines .control
    foreach {group columns} $groups {
        lappend lines "save $columns"
    }
    lappend lines "dc Vg [join $gates]"
    foreach {group columns} $groups {
        lappend lines "wrdata [data_file $group] $columns"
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
    variable types
    variable widths
    set files {}
    foreach polarity $types {
        foreach width $widths {
            lappend files [file_of $corner $polarity $width] [noise_file_of $corner $polarity $width]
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
    variable types
    tapcal::require_tool ngspice
    tapcal::require_tool md5sum
    if {[catch {exec ngspice -v < /dev/null} text] || ![regexp {ngspice-(\S+)} $text -> version]} {
        tapcal::fail "can't read the version of ngspice: [lindex [split [string trim $text] \n] 0]"
    }
    set text [join [lmap polarity $types {deck $corner $polarity}] \n]
    set files {}
    foreach line [split $text \n] {
        if {[regexp {^\.include\s+(\S+)} $line -> file] && $file ni $files} {
            lappend files $file
        }
    }
    if {[catch {exec md5sum {*}$files} sums]} {
        tapcal::fail "can't read the model files of corner [dict get $corner name]: [lindex [split $sums \n] 0]"
    }
    set deck [lindex [exec md5sum << $text] 0]
    set noise [lindex [exec md5sum << [noise_deck $corner]] 0]
    return "ngspice $version\n$sums\n$deck deck\n$noise noise deck\n"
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
    variable types
    variable tables
    variable noise_tables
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
            foreach polarity $types {
                lappend jobs devices_${name}_$polarity [deck $corner $polarity]
            }
            lappend jobs noise_$name [noise_deck $corner]
            set wanted($name) $corner
        }
    }
    if {![llength $jobs]} {
        puts "device tables are cached in build/devices"
        return
    }
    set logs [tapcal::ngspice::batch $jobs]
    foreach name [array names wanted] {
        set corner $wanted($name)
        foreach polarity $types {
            tapcal::ngspice::values [dict get $logs devices_${name}_$polarity] "build/runs/devices_${name}_$polarity/run.log" sweep
        }
        tapcal::ngspice::values [dict get $logs noise_$name] "build/runs/noise_$name/run.log" sweep
        file delete [key_of $corner]
        foreach polarity $types {
            write_table $corner $polarity [tapcal::path build runs devices_${name}_$polarity]
        }
        write_noise_table $corner [tapcal::path build runs noise_$name]
        tapcal::write_file [key_of $corner] $keys($name)
        array unset tables $name,*
        array unset noise_tables $name,*
        puts "wrote the [dict get $corner name] tables in build/devices"
    }
}

# wrdata gives a sweep column before each vector
proc tapcal::devices::write_table {corner polarity folder} {
    variable widths
    variable fields
    variable drains
    variable bodies
    set lengths [lengths_of $polarity]
    set expected [expr {2 * [llength $lengths] * [llength $fields]}]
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

# The rows of a table file below its header, as written. Each must have its length, its
# polarity and width, no blanks, and a finite number in every field after the first.
proc tapcal::devices::read_rows {file polarity width size what} {
    if {![file isfile $file]} {
        tapcal::fail "[tapcal::relative $file]: no $what; run tapcal devices first"
    }
    set rows {}
    set number 1
    foreach line [lrange [split [string trim [tapcal::read_file $file]] \n] 1 end] {
        incr number
        set row [split $line ,]
        if {[llength $row] != $size || [lindex $row 0] ne $polarity || [lindex $row 2] ne $width
                || [regexp {\s} $line]} {
            tapcal::fail "[tapcal::relative $file]:$number: can't read '$line'"
        }
        foreach value [lrange $row 1 end] {
            if {![tapcal::is_number $value]} {
                tapcal::fail "[tapcal::relative $file]:$number: '$value' is not a number"
            }
        }
        lappend rows $row
    }
    if {![llength $rows]} {
        tapcal::fail "[tapcal::relative $file]: no rows"
    }
    return $rows
}

# The rows of one polarity and table width of a corner, read once
proc tapcal::devices::load {corner polarity width} {
    variable tables
    variable fields
    set name [dict get $corner name]
    if {[info exists tables($name,$polarity,$width)]} {
        return
    }
    set file [file_of $corner $polarity $width]
    set read {}
    foreach row [read_rows $file $polarity $width [expr {6 + [llength $fields]}] "device table"] {
        dict lappend read [join [lrange $row 0 4] ,] [lrange $row 5 end]
    }
    check_grid $file $polarity $width $read
    dict for {key rows} $read {
        set tables($name,$key) $rows
    }
    set tables($name,$polarity,$width) 1
}

# Every length, drain voltage and body bias of the sweep, each with every gate step once and
# in order, and nothing else, so a table with rows lost or added fails as it is read
proc tapcal::devices::check_grid {file polarity width read} {
    variable drains
    variable bodies
    variable gates
    lassign $gates first last step
    set count [expr {round(($last - $first) / $step) + 1}]
    set groups 0
    foreach length [lengths_of $polarity] {
        foreach drain $drains {
            foreach body $bodies {
                set key $polarity,$length,$width,$drain,$body
                if {![dict exists $read $key]} {
                    tapcal::fail "[tapcal::relative $file]: no rows at L = $length, |VDS| = $drain, VSB = $body"
                }
                set rows [dict get $read $key]
                if {[llength $rows] != $count} {
                    tapcal::fail "[tapcal::relative $file]: [llength $rows] gate steps at L = $length, |VDS| = $drain, VSB = $body, not $count"
                }
                set index 0
                foreach row $rows {
                    if {abs([lindex $row 0] - ($first + $index * $step)) > 1e-6 * $step} {
                        tapcal::fail "[tapcal::relative $file]: gate step $index at L = $length, |VDS| = $drain, VSB = $body is [lindex $row 0] V"
                    }
                    incr index
                }
                incr groups
            }
        }
    }
    if {[dict size $read] != $groups} {
        tapcal::fail "[tapcal::relative $file]: [dict size $read] sweeps, and the grid has $groups"
    }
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
    variable drains
    variable bodies
    set width [table_width $size]
    load $corner $type $width
    set key [dict get $corner name],$type,[grid_value [lengths_of $type] $length "a length of"],$width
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

# Current per um at which a device's saturation voltage reaches a value. The saturation
# voltage rises with the current, so the density is found by bisection on a log scale.
proc tapcal::devices::density_at_vdsat {corner type length vdsat drain body size} {
    set low 1e-10
    set high 1e-4
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        if {[catch {biased $corner $type $length $middle $drain $body $size} point]} {
            set high $middle
            continue
        }
        if {[dict get $point vdsat] > $vdsat} {
            set high $middle
        } else {
            set low $middle
        }
    }
    return $low
}

# The point of a grid nearest a value, the lower of two as near
proc tapcal::devices::nearest {grid value} {
    if {![llength $grid]} {
        tapcal::fail "an empty grid has no point near $value"
    }
    set best [lindex $grid 0]
    foreach point $grid {
        if {abs($point - $value) < abs($best - $value)
                || (abs($point - $value) == abs($best - $value) && $point < $best)} {
            set best $point
        }
    }
    return $best
}

# Gate overlap capacitance per um, taken as half the gate capacitance of an off device
proc tapcal::devices::overlap {corner type length {size 10}} {
    return [expr {[dict get [at_vgs $corner $type $length 0.0 {} {} $size] cgg] / 2.0}]
}

# Overlap capacitance of one edge per um of width, without the gate's area. Half the gate
# capacitance of an off device grows with the length, so it is taken back to zero length
# from the two shortest lengths of the tables.
proc tapcal::devices::edge_overlap {corner type {size 10}} {
    lassign [lsort -real [lengths_of $type]] short long
    set near [overlap $corner $type $short $size]
    set far [overlap $corner $type $long $size]
    return [expr {$near - $short * ($far - $near) / ($long - $short)}]
}

# Noise of every length and width. Each drain reaches the output through its own zero-volt
# source, so each device's own noise is the drain current noise that ngspice lists for it.
proc tapcal::devices::noise_deck {corner} {
    variable types
    variable widths
    variable noise_drain
    variable noise_gates
    set lines [list "* drain current noise, corner [dict get $corner name]" [tapcal::kit::header $corner]]
    lappend lines "Vdd vdd 0 {vdd}" "Vgn gn 0 0" "Vgp gp 0 0" "Egp gpp 0 vdd gp 1"
    lappend lines "Vdn dn 0 $noise_drain" "Vdp dp vdd -$noise_drain" "Vin in 0 0 ac 1"
    set terms {}
    set devices {}
    set currents {}
    foreach polarity $types {
        set letter [letter $polarity]
        foreach width $widths {
            foreach length [lengths_of $polarity] {
                set name $letter[tag $length]w[tag $width]
                if {$polarity eq "nfet"} {
                    lappend lines "Vs$name dn a$name 0" "x$name a$name gn 0 0 [model $polarity] w=$width l=$length"
                } else {
                    lappend lines "Vs$name dp a$name 0" "x$name a$name gpp vdd vdd [model $polarity] w=$width l=$length"
                }
                lappend terms "i(Vs$name)"
                lappend devices onoise.m.x$name.m[model $polarity]
                lappend currents "i(Vs$name)"
            }
        }
    }
    lappend lines "Bout out 0 V = [join $terms { + }]"
    lassign $noise_gates first last step
    set gates {}
    for {set index 0} {$first + $index * $step <= $last + 1e-9} {incr index} {
        lappend gates [format %.4f [expr {$first + $index * $step}]]
    }
    lappend lines .control "set filetype=ascii" "set appendwrite"
    lappend lines "foreach gate $gates" \
        "  alter Vgn dc = \$gate" "  alter Vgp dc = \$gate" "  op" \
        "  wrdata currents.dat [join $currents]" \
        "  noise v(out) Vin dec 2 10 1e9 1" "  setplot noise1" \
        "  write noise.raw $devices" "  destroy all" "end"
    lappend lines "echo sweep = 1" .endc .end
    return [join $lines \n]
}

proc tapcal::devices::noise_file_of {corner polarity width} {
    return [tapcal::path build devices [dict get $corner name]_${polarity}_w[tag $width]_noise.csv]
}

# One row per device and gate voltage: current, then the noise power density of the drain
# current at each frequency (A2/Hz)
proc tapcal::devices::write_noise_table {corner folder} {
    variable types
    variable widths
    variable noise_gates
    variable noise_frequencies
    set file [file join $folder currents.dat]
    set steps {}
    foreach line [split [string trim [tapcal::read_file $file]] \n] {
        set words [regexp -all -inline {\S+} $line]
        set row {}
        foreach {scale value} $words {
            if {![tapcal::is_number $value]} {
                tapcal::fail "[tapcal::relative $file]: '$value' is not a number"
            }
            lappend row [expr {abs($value)}]
        }
        lappend steps $row
    }
    set plots [tapcal::noise::read_raw [file join $folder noise.raw]]
    if {[llength $plots] != [llength $steps] || [llength $steps] < 10} {
        tapcal::fail "[tapcal::relative $folder]: [llength $steps] operating points and [llength $plots] noise plots"
    }
    lassign $noise_gates first last step
    set index 0
    foreach polarity $types {
        set letter [letter $polarity]
        foreach width $widths {
            set rows [list [join [list type l w vgs id {*}$noise_frequencies] ,]]
            foreach length [lengths_of $polarity] {
                set name onoise.m.x$letter[tag $length]w[tag $width].m[model $polarity]
                for {set number 0} {$number < [llength $steps]} {incr number} {
                    set currents [lindex $steps $number]
                    set values [dict get [lindex $plots $number] values]
                    if {![dict exists $values $name] || ![dict exists $values frequency]} {
                        tapcal::fail "[tapcal::relative $folder]/noise.raw: no $name in plot $number"
                    }
                    set frequencies [dict get $values frequency]
                    if {[llength $frequencies] != [llength $noise_frequencies]} {
                        tapcal::fail "[tapcal::relative $folder]/noise.raw: plot $number has [llength $frequencies] frequencies"
                    }
                    set row [list $polarity $length $width [format %.4f [expr {$first + $number * $step}]] [lindex $currents $index]]
                    foreach density [dict get $values $name] {
                        lappend row [expr {$density * $density}]
                    }
                    lappend rows [join $row ,]
                }
                incr index
            }
            tapcal::write_file [noise_file_of $corner $polarity $width] [join $rows \n]\n
        }
    }
}

proc tapcal::devices::load_noise {corner polarity width} {
    variable noise_tables
    variable noise_frequencies
    set name [dict get $corner name]
    if {[info exists noise_tables($name,$polarity,$width)]} {
        return
    }
    set file [noise_file_of $corner $polarity $width]
    foreach row [read_rows $file $polarity $width [expr {5 + [llength $noise_frequencies]}] "noise table"] {
        lappend noise_tables($name,$polarity,$width,[lindex $row 1]) [lrange $row 4 end]
    }
    set noise_tables($name,$polarity,$width) 1
}

# Drain current noise (A2/Hz at each of noise_frequencies) of a device of the given width
# at a current per um. Thermal and flicker noise both grow with the width at a fixed
# density and length, so the table device is scaled by width. Rows around the density are
# interpolated on log scales.
proc tapcal::devices::noise {corner type length density size} {
    variable noise_tables
    set width [table_width $size]
    set length [grid_value [lengths_of $type] $length "a length of"]
    load_noise $corner $type $width
    set key [dict get $corner name],$type,$width,$length
    set target [expr {$density * $width}]
    set previous {}
    foreach row $noise_tables($key) {
        set id [lindex $row 0]
        if {$previous ne "" && $id >= $target && [lindex $previous 0] < $target && [lindex $previous 0] > 0} {
            set fraction [expr {log($target / [lindex $previous 0]) / log($id / [lindex $previous 0])}]
            set result {}
            foreach a [lrange $previous 1 end] b [lrange $row 1 end] {
                lappend result [expr {exp(log($a) + $fraction * (log($b) - log($a))) * $size / $width}]
            }
            return $result
        }
        set previous $row
    }
    tapcal::fail "no noise of $type at L = $length and [format %.3g $density] A/um at corner [dict get $corner name]"
}

# Drain current of a device at a gate voltage, drain voltage and reverse body bias,
# interpolated on a log scale between the four grid points around them
proc tapcal::devices::current_at {corner type length vgs drain body size} {
    variable drains
    variable bodies
    lassign [bracket $drains $drain "a drain voltage"] drain_low drain_high along
    lassign [bracket $bodies $body "a reverse body bias"] body_low body_high across
    set total 0.0
    foreach drain_point [list $drain_low $drain_high] drain_weight [list [expr {1.0 - $along}] $along] {
        foreach body_point [list $body_low $body_high] body_weight [list [expr {1.0 - $across}] $across] {
            set point [at_vgs $corner $type $length $vgs $drain_point $body_point $size]
            set total [expr {$total + $drain_weight * $body_weight * log([dict get $point id])}]
        }
    }
    return [expr {exp($total) * $size}]
}

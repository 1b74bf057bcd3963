# Layout of buffer_s and of its mirror copy buffer_m, with C_c over the right end of the rows

source [file join [file dirname [info script]] draw.tcl]

namespace eval buffer {
    # Devices: kind, width and length keys, fingers, form, column nets and gate nets. Fingers
    # are a number or a size key. The two column nets of an "alternate" device take turns. An
    # "interleave" device has that many fingers on each side of a shared source, spread about
    # the centre, with a gate net for each side where two are given. A "series" device lists
    # its columns, and its inner columns get no wire (XB45 is XB4 over XB5).
    variable devices {
        XL   pfet     b_unit_w b_unit_l b_load_m  alternate  {vdd out}     vbp
        XB3  pfet     b_unit_w b_unit_l b_ref_m   alternate  {vdd vbn}     vbp
        XT   pfet     b_unit_w b_unit_l b_tail_m  alternate  {vdd tail}    vbp
        XB2  pfet     b_unit_w b_unit_l b_diode_m alternate  {vdd vbp}     vbp
        XP   pfet_lvt b_pair_w b_pair_l b_pair_m  interleave {f1 tail f2}  {out in}
        XS   pfet     b_unit_w b_unit_l b_fold_m  interleave {d1 vdd d2}   vbp
        XN   nfet     b_sink_w b_sink_l b_sink_m  interleave {f1 vss f2}   d1
        XC1  nfet     b_casc_w b_casc_l 1         alternate  {d1 f1}       vbn
        XC2  nfet     b_casc_w b_casc_l 1         alternate  {d2 f2}       vbn
        XO   nfet     b_out_w  b_out_l  b_out_m   alternate  {vss out}     d2
        XB1  nfet     finger_w finger_l 1         alternate  {vbp vss}     ibias
        XB45 nfet     b_ncb_w  b_ncb_l  2         series     {vbn vbs vss} vbn
    }

    # Rows from the top: gate side, column channel, gate channel and devices from the left
    # edge. The gates of every PMOS row point down, so that at most one net reaches a channel
    # from both sides and the stubs never order the levels in a loop.
    variable rows {
        P1 bottom T A {XL XB3}
        P2 bottom A B {XT XB2}
        Q  bottom B C {XP XS}
        N  top    D C {XN XC1 XC2 XO XB1 XB45}
    }
    variable channels {T A B C D}

    variable pins {vdd vss ibias in out}

    # Jumpers placed first get the x nearest their terminals
    variable first {out d2 d1 f1 f2 tail}

    variable ports {
        vdd   bidirectional power
        vss   bidirectional ground
        ibias input  analog
        in    input  analog
        out   output analog
    }

    # Offsets from the left edge of the capacitor's strip (um), as in the ramp. The via
    # stack's metal3 keeps 1.34 um from the MiM layer (capm.11).
    variable stack_x 0.35
    variable tab_x 1.1
    variable plate_x 1.8

    # Clearances in um: the jumpers from the edges, the n-well beyond its rings, and the
    # PMOS rings from the resistor's ring
    variable jumper_margin 0.5
    variable well_overhang 0.265
    variable well_gap 0.95

    # Least distance of a plate connection from the edge of the MiM layer (um)
    variable plate_margin 1.0
}

proc buffer::build {params} {
    variable devices
    variable rows
    variable channels
    variable pins
    variable first
    variable ports
    variable stack_x
    variable tab_x
    variable plate_x
    variable jumper_margin
    variable well_overhang
    variable well_gap
    variable plate_margin

    draw::begin $params {cell mirror size}

    # Column and gate nets of every finger
    set table [dict create]
    foreach {name kind width length fingers form nets gates} $devices {
        if {[string is integer -strict $fingers]} {
            set count $fingers
        } else {
            set count [expr {int(round($size($fingers)))}]
        }
        lassign [lay_out $name $form $nets $gates $count] columns gates
        dict set table $name [dict create kind $kind width $size($width) length $size($length) \
            count [expr {[llength $columns] - 1}] columns $columns gates $gates]
    }

    # Rows drawn with equal ring heights
    set drawing {}
    foreach {row side - - names} $rows {
        lappend drawing $row $side $names
    }
    lassign [draw::rows $drawing $table] device row_of row_height

    # Positions in x, with the right edge set by the widest row
    set at [dict create]
    set ends [dict create]
    set right 0
    foreach {row - - - names} $rows {
        set x 0
        foreach name $names {
            lassign [draw::corner [dict get $device $name] "" $x 0] dx dy
            dict set at $name [list $dx $dy]
            incr x [draw::ring_width [dict get $device $name]]
        }
        dict set ends $row $x
        set right [expr {max($right, $x)}]
    }

    # Resistor turned to lie along the top of row Q at its right end
    set resistor [draw::resistor $size(b_rz_l) 1]
    set resistor_height [draw::ring_height $resistor 90]
    if {$resistor_height > [dict get $row_height Q]} {
        error "the resistor is taller than row Q"
    }
    set length [draw::ring_width $resistor 90]
    set right [expr {max($right, [dict get $ends Q] + [draw::dbu $well_gap] + $length)}]
    lassign [draw::corner $resistor 90 [expr {$right - $length}] \
        [expr {[dict get $row_height Q] - $resistor_height}]] rx ry

    # Terminals, with the ring top or bottom where a supply column crosses it
    draw::channels $channels
    set stubs {}
    set index 0
    foreach {row - column_channel gate_channel names} $rows {
        set column_side [side_of $channels $index $column_channel]
        set gate_side [side_of $channels $index $gate_channel]
        set edge [expr {$column_side eq "below" ? [dict get $row_height $row] : 0}]
        foreach name $names {
            set entry [dict get $table $name]
            set shape [draw::transform [lindex [dict get $device $name] 1] "" {*}[dict get $at $name]]
            set supply [expr {[string match pfet* [dict get $entry kind]] ? "vdd" : "vss"}]
            if {[llength [dict get $shape gates]] != [llength [dict get $entry gates]]} {
                error "$name has [llength [dict get $shape gates]] gate contacts for [llength [dict get $entry gates]] fingers"
            }
            foreach net [dict get $entry columns] contact [dict get $shape columns] {
                if {$net eq ""} continue
                lassign [draw::centre $contact] cx cy
                draw::reach $column_channel $net $cx $column_side
                lappend stubs [list $row $column_channel $net $cx $cy [expr {$net eq $supply ? $edge : ""}]]
            }
            foreach net [dict get $entry gates] contact [dict get $shape gates] {
                lassign [draw::centre $contact] cx cy
                draw::reach $gate_channel $net $cx $gate_side
                lappend stubs [list $row $gate_channel $net $cx $cy ""]
            }
        }
        incr index
    }

    # Resistor from d2 on the left to cz on the right, with its ring tied to vss in the
    # middle. The tie's stub starts inside the ring, so that its metal1 encloses the contact.
    set shape [draw::transform [lindex $resistor 1] 90 $rx $ry]
    foreach net {d2 cz} contact [lsort -integer -index 0 [dict get $shape columns]] {
        lassign [draw::centre $contact] cx cy
        draw::reach B $net $cx below
        lappend stubs [list Q B $net $cx $cy ""]
    }
    lassign [dict get $shape ring] x1 - x2 y2
    set middle [expr {($x1 + $x2) / 2}]
    draw::reach B vss $middle below
    lappend stubs [list Q B vss $middle [expr {$y2 - [draw::dbu 0.2]}] $y2]

    # Capacitor strip at the right end, whose plates take cz and out from B
    set capacitor [draw::capacitor $size(b_cc_side)]
    lassign [dict get [lindex $capacitor 1] plate] px1 - px2 -
    set strip [expr {$right - ($px2 - $px1) - [draw::dbu $plate_x]}]
    set stack [expr {$strip + [draw::dbu $stack_x]}]
    set tab [expr {$strip + [draw::dbu $tab_x]}]
    draw::land B cz $stack
    draw::land B out $tab

    # Metal3 jumpers join the channels that a net reaches, and take the pins to the bottom
    # edge. They stay left of the capacitor strip.
    lassign [draw::reached $channels] reached channels_of
    dict set channels_of out B 1
    set low [draw::dbu $jumper_margin]
    set high [expr {$strip - $low}]
    draw::spread_jumpers $reached $channels_of $first $pins $low $high

    # Heights from the bottom edge
    foreach channel $channels {
        draw::assign $channel
    }
    lassign [draw::stack [lmap {row - - - -} $rows {set row}] $channels $row_height] base summit

    # Devices, stubs and ring ties
    load $cell
    dict for {name offset} $at {
        lassign $offset dx dy
        draw::place [dict get $device $name] "" $dx [expr {$dy + [dict get $base [dict get $row_of $name]]}]
    }
    draw::place $resistor 90 $rx [expr {$ry + [dict get $base Q]}]
    foreach stub $stubs {
        lassign $stub row channel net x y tie
        set up [dict get $base $row]
        draw::stub $channel $net $x [expr {$y + $up}]
        if {$tie ne ""} {
            draw::mcon $x [expr {$tie + $up}]
        }
    }

    # N-well over the PMOS rows, joined across the channels between them
    set overhang [draw::dbu $well_overhang]
    set wells {}
    set index 0
    foreach {row - - - names} $rows {
        set rings {}
        foreach name $names {
            if {![string match pfet* [dict get $table $name kind]]} continue
            set shape [draw::transform [lindex [dict get $device $name] 1] "" {*}[dict get $at $name]]
            lassign [dict get $shape ring] x1 y1 x2 y2
            set up [dict get $base $row]
            lappend rings [list $x1 [expr {$y1 + $up}] $x2 [expr {$y2 + $up}]]
        }
        if {[llength $rings]} {
            lassign [draw::bounds $rings] x1 y1 x2 y2
            draw::rect nwell [expr {$x1 - $overhang}] [expr {$y1 - $overhang}] \
                [expr {$x2 + $overhang}] [expr {$y2 + $overhang}]
            if {[llength $wells] && [lindex $wells end 0] == $index - 1} {
                lassign [lindex $wells end 1] u1 v1 u2 v2
                draw::rect nwell [expr {max($x1, $u1) - $overhang}] $y2 [expr {min($x2, $u2) + $overhang}] $v1
            }
            lappend wells [list $index [list $x1 $y1 $x2 $y2]]
        }
        incr index
    }

    # C_c: top plate to the cz track, bottom plate to the out track
    set top_y [draw::track_y B cz]
    set bottom_y [draw::track_y B out]
    set margin [draw::dbu $plate_margin]
    set shape [place_capacitor $capacitor [expr {$strip + [draw::dbu $plate_x]}] $top_y $bottom_y $summit $margin]
    lassign [dict get $shape capm] cx1 cy1 cx2 cy2
    set half [draw::dbu 0.3]
    draw::via2 $stack $top_y
    draw::via3 $stack $top_y
    draw::patch m3 $stack $top_y 0.25 0.25
    draw::rect m4 [expr {$stack - [draw::dbu 0.165]}] [expr {$top_y - $half}] [expr {$cx1 + $margin}] [expr {$top_y + $half}]
    draw::via2 $tab $bottom_y
    draw::rect m3 [expr {$tab - [draw::dbu 0.19]}] [expr {$bottom_y - [draw::dbu 0.165]}] \
        [expr {$strip + [draw::dbu $plate_x] + [draw::dbu 0.2]}] [expr {$bottom_y + [draw::dbu 0.165]}]

    draw::draw_verticals
    draw::draw_jumpers 0
    draw::draw_tracks

    draw::ports $ports $draw::pads

    # Mirror copy for buffer_m
    if {$mirror} {
        draw::mirror
    }
    draw::finish $cell
}

# Column nets and the gate net of each finger
proc buffer::lay_out {name form nets gates count} {
    switch -- $form {
        alternate {
            set columns {}
            for {set index 0} {$index <= $count} {incr index} {
                lappend columns [lindex $nets [expr {$index % 2}]]
            }
            return [list $columns [lrepeat $count $gates]]
        }
        interleave {
            # Drain columns from the left: a at the left end, then b and a in turn, with b
            # at the right end for an odd count and a for an even one. Each inner drain
            # column serves two fingers.
            lassign $nets a source b
            lassign [concat $gates $gates] gate_a gate_b
            set drains [list $a]
            for {set index 1} {$index < $count} {incr index} {
                lappend drains [expr {$index % 2 ? $b : $a}]
            }
            lappend drains [expr {$count % 2 ? $b : $a}]
            set columns {}
            foreach drain $drains {
                lappend columns $drain $source
            }
            set columns [lrange $columns 0 end-1]
            set fingers {}
            for {set index 0} {$index < 2 * $count} {incr index} {
                set drain [lindex $columns [expr {$index % 2 ? $index + 1 : $index}]]
                lappend fingers [expr {$drain eq $a ? $gate_a : $gate_b}]
            }
            return [list $columns $fingers]
        }
        series {
            if {[llength $nets] != $count + 1} {
                error "$name lists [llength $nets] columns for $count fingers"
            }
            set columns [concat [lindex $nets 0] [lrepeat [expr {$count - 1}] ""] [lindex $nets end]]
            return [list $columns [lrepeat $count $gates]]
        }
    }
    error "$name has an unknown form $form"
}

# Side of a channel from which a row's terminals reach it. Row i lies between
# channels i and i + 1.
proc buffer::side_of {channels row channel} {
    expr {[lsearch -exact $channels $channel] <= $row ? "below" : "above"}
}


# Capacitor with its plate's left edge at x, as high as the top edge allows while both
# plate connections stay a margin inside the MiM layer
proc buffer::place_capacitor {capacitor x first second summit margin} {
    set shape [lindex $capacitor 1]
    lassign [dict get $shape plate] px1
    lassign [dict get $shape capm] - cy1 - cy2
    set lowest [expr {min($first, $second) - $margin}]
    set highest [expr {max($first, $second) + $margin}]
    if {$highest - $lowest > $cy2 - $cy1} {
        error "the capacitor is too short for its plate connections"
    }
    set top [expr {max($highest, min($summit, $lowest + ($cy2 - $cy1)))}]
    draw::place $capacitor "" [expr {$x - $px1}] [expr {$top - $cy2}]
}

draw::run [info script] buffer::build

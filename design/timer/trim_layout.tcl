# Layout of trim, with every row ending at x = 0

source [file join [file dirname [info script]] draw.tcl]

namespace eval trim {
    # Rows from the bottom. A device gives its kind, width and length keys, the fingers
    # that share the width, the column nets and the gate nets. The sinks and the tail
    # halves are interleaved about their centres, and so are the trim finger diodes and
    # their twin.
    variable rows {
        mirror {
            n0  nfet mir_w       mir_l  1 {vss ibias vss ibias vss ibias}  ibias
            n12 nfet sink_w      mir_l  1 {vss vbp vss vbc vss vbc vss vbp vss} ibias
            n3  nfet tail_w      mir_l  1 {sa vss sb vss sa}  ibias
            na  nfet pair_w      pair_l 2 {sa vbt sa}  vctrl
            nb  nfet pair_w      pair_l 2 {sb vbd sb}  vref
        }
        stack {
            d1  pfet fix_w       fix_l  2 {vdd fix vbp fix vdd}  vbp
        }
        diode {
            d3  pfet bias_w      bias_l 1 {vbc vdd}  vbc
            d24 pfet trim_finger trim_l 1 {vbt vdd vbd vdd vbt}  {vbt vbd vbd vbt}
        }
    }

    variable ports {
        vdd   bidirectional power
        vss   bidirectional ground
        ibias input  analog
        vctrl input  analog
        vref  input  analog
        vbp   output analog
        vbt   output analog
        vbc   output analog
    }

    # Clearances in um: the resistor's ring above the pads, and its jog beyond a contact
    variable resistor_gap 0.4
    variable jog 0.4
}

proc trim::build {params} {
    variable rows
    variable ports
    variable resistor_gap
    variable jog

    draw::begin $params {cell size}

    # Devices in rows from the bottom. The diode copies join the stack's row when both
    # fit over the mirror.
    set table [dict create]
    set widths [dict create]
    set members [dict create]
    foreach {row entries} $rows {
        set width 0
        set names {}
        foreach {name kind width_key length_key share columns gates} $entries {
            set finger [draw::finger $size($width_key) $share]
            if {$finger eq ""} {
                error "$width_key = $size($width_key) does not split into $share fingers"
            }
            if {[llength $gates] == 1} {
                set gates [lrepeat [expr {[llength $columns] - 1}] $gates]
            }
            set spec [list $kind $finger $size($length_key) [expr {[llength $columns] - 1}] top]
            dict set table $name [dict create kind $kind columns $columns gates $gates spec $spec]
            incr width [draw::ring_width [draw::mos {*}$spec]]
            lappend names $name
        }
        dict set widths $row $width
        dict set members $row $names
    }
    set plan [list [dict get $members mirror]]
    if {[dict get $widths stack] + [dict get $widths diode] <= [dict get $widths mirror]} {
        lappend plan [concat [dict get $members stack] [dict get $members diode]]
    } else {
        lappend plan [dict get $members stack] [dict get $members diode]
    }

    # Each row ends at x = 0, under the channel its gates reach and over the one its
    # columns reach, counted from 0 at the bottom
    set placed [dict create]
    set heights {}
    set left 0
    set index 0
    foreach names $plan {
        set specs [lmap name $names {dict get $table $name spec}]
        set devices [draw::mos_row $specs]
        set x 0
        foreach name [lreverse $names] device [lreverse $devices] {
            incr x [expr {-[draw::ring_width $device]}]
            dict set placed $name [list $device {*}[draw::corner $device "" $x 0]]
            dict set table $name row $index
        }
        set left [expr {min($left, $x)}]
        lappend heights [draw::ring_height [lindex $devices 0]]
        incr index
    }
    set channels {}
    for {set index [llength $plan]} {$index >= 0} {incr index -1} {
        lappend channels $index
    }

    # Resistor folded in two, turned to lie along the bottom edge
    set resistor [draw::resistor [expr {round($size(res_l) * 50.0) / 100.0}] 2]
    lassign [draw::corner $resistor 90 [expr {-[draw::ring_width $resistor 90]}] 0] rx ry
    set left [expr {min($left, $rx)}]

    # Terminals
    draw::channels $channels
    set stubs {}
    dict for {name entry} $placed {
        lassign $entry device dx dy
        set info [dict get $table $name]
        set below [dict get $info row]
        set above [expr {$below + 1}]
        set shape [draw::transform [lindex $device 1] "" $dx $dy]
        foreach net [dict get $info columns] column [dict get $shape columns] {
            lassign [draw::centre $column] cx cy
            draw::reach $below $net $cx above
            lappend stubs [list $name $below $net $cx $cy column]
        }
        foreach net [dict get $info gates] contact [dict get $shape gates] {
            lassign [draw::centre $contact] cx cy
            draw::reach $above $net $cx below
            lappend stubs [list $name $above $net $cx $cy gate]
        }
    }

    # The resistor's far contacts are linked, and the lower near contact leaves beyond the
    # upper one's end, because a stub straight up would cross it.
    set shape [draw::transform [lindex $resistor 1] 90 $rx $ry]
    lassign [draw::centre [dict get $shape ring]] middle
    set near {}
    set far {}
    foreach contact [dict get $shape columns] {
        lassign [draw::centre $contact] cx cy
        if {$cx < $middle} {
            lappend near [list $cy $cx $contact]
        } else {
            lappend far [list $cy $cx $contact]
        }
    }
    lassign [lsort -integer -index 0 $near] lower upper
    lassign [lsort -integer -index 0 $far] far_lower far_upper
    set link [list [lindex $far_lower 1] [lindex $far_lower 0] [lindex $far_upper 0]]
    set upper_x [lindex $upper 1]
    set jog_x [expr {[lindex $lower 2 0] - [draw::dbu $jog]}]
    set jog_line [list $jog_x [lindex $lower 0] [lindex $lower 1]]
    draw::reach 0 sa $upper_x below
    draw::reach 0 sb $jog_x below
    draw::reach 0 vss $middle below
    lappend stubs [list resistor 0 sa $upper_x [lindex $upper 0] terminal]
    lappend stubs [list resistor 0 sb $jog_x [lindex $lower 0] terminal]
    lappend stubs [list resistor 0 vss $middle [lindex [dict get $shape ring] 3] tie]

    # Jumpers join the channels a net reaches and take every port to the bottom edge
    lassign [draw::reached $channels] reached channels_of
    set pins {}
    foreach {net - -} $ports {
        lappend pins $net
    }
    set low [expr {$left + [draw::dbu 0.5]}]
    set high [expr {-[draw::dbu 0.5]}]
    set jumped [dict create]
    foreach net [concat $pins [lsort [dict keys $channels_of]]] {
        if {[dict exists $jumped $net]} continue
        dict set jumped $net 1
        set pin [expr {$net in $pins}]
        set used [dict keys [dict get $channels_of $net]]
        if {!$pin && [llength $used] < 2} continue
        set xs [dict get $reached $net]
        set preferred [expr {round([tcl::mathop::+ {*}$xs] / double([llength $xs]))}]
        draw::jumper $net [expr {max($low, min($high, $preferred))}] $used $pin
        draw::resolve_jumpers $low $high
    }

    # Heights from the bottom edge
    foreach channel $channels {
        draw::assign $channel
    }
    set y [expr {[draw::dbu $draw::pad_height] + [draw::dbu $resistor_gap]}]
    set resistor_bottom $y
    incr y [draw::ring_height $resistor 90]
    set base {}
    foreach channel [lreverse $channels] {
        incr y [draw::channel_height $channel]
        draw::set_top $channel $y
        if {$channel < [llength $heights]} {
            lappend base $y
            incr y [lindex $heights $channel]
        }
    }
    set summit $y

    # Devices, stubs and ring ties
    load $cell
    dict for {name entry} $placed {
        lassign $entry device dx dy
        draw::place $device "" $dx [expr {$dy + [lindex $base [dict get $table $name row]]}]
    }
    draw::place $resistor 90 $rx [expr {$ry + $resistor_bottom}]
    foreach stub $stubs {
        lassign $stub name channel net x y kind
        if {$name eq "resistor"} {
            set up $resistor_bottom
        } else {
            set up [lindex $base [dict get $table $name row]]
        }
        if {$kind eq "tie"} {
            # start the stub inside the ring, so that its metal1 encloses the contact
            draw::mcon $x [expr {$y + $up}]
            incr y [expr {-[draw::dbu 0.2]}]
        } elseif {$kind eq "column" && $net eq [expr {[dict get $table $name kind] eq "pfet" ? "vdd" : "vss"}]} {
            draw::mcon $x $up
        }
        draw::stub $channel $net $x [expr {$y + $up}]
    }

    # Resistor link and jog
    set half_width [draw::dbu [expr {$draw::stub_width / 2.0}]]
    lassign $link x y1 y2
    draw::rect m1 [expr {$x - $half_width}] [expr {$y1 + $resistor_bottom}] \
        [expr {$x + $half_width}] [expr {$y2 + $resistor_bottom}]
    lassign $jog_line x1 y x2
    draw::rect m1 [expr {$x1 - $half_width}] [expr {$y + $resistor_bottom - $half_width}] \
        $x2 [expr {$y + $resistor_bottom + $half_width}]

    draw::draw_verticals
    draw::draw_jumpers 0 $summit
    draw::draw_tracks

    draw::ports $ports $draw::pads
    draw::finish $cell
}


draw::run [info script] trim::build

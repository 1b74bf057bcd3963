# Layout of ramp_s and of its mirror copy ramp_m

source [file join [file dirname [info script]] draw.tcl]

namespace eval ramp {
    # Devices: kind, width and length keys, nets of the contact columns, gate net
    variable devices {
        n1 nfet dis_w    dis_l   {vss vout}     rst
        n2 nfet sense_nw sense_l {vout vsense}  sample
        p1 pfet sense_pw sense_l {vout vsense}  sample_b
        p2 pfet inv_pw   inv_l   {vdd sample_b} sample
        n3 nfet inv_nw   inv_l   {sample_b vss} sample
    }

    # Ring groups from the inner edge out
    variable groups {{n1 n2} {p1 p2} {n3}}

    # Bottom pins after the devices
    variable pins {rst sample vsense vdd vss}

    variable ports {
        vdd    bidirectional power
        vss    bidirectional ground
        rst    input  signal
        sample input  signal
        vout   output analog
        vsense output analog
    }

    # Offsets from the inner edge in um. The via stack's metal3 keeps 1.34 um
    # from the MiM layer (capm.11).
    variable stack_x 0.35
    variable tab_x 1.1
    variable plate_x 1.8
    variable row_x 2.6
    variable well_gap 0.95
    variable pin_gap 0.7
    variable pin_pitch 0.8
}

proc ramp::build {params} {
    variable devices
    variable groups
    variable pins
    variable ports
    variable stack_x
    variable tab_x
    variable plate_x
    variable row_x
    variable well_gap
    variable pin_gap
    variable pin_pitch

    draw::begin $params {cell mirror size}

    set table [dict create]
    foreach {name kind width length nets gate} $devices {
        dict set table $name [list $kind $width $length $nets $gate]
    }

    # Device row, gates down
    set placed [dict create]
    set x [draw::dbu $row_x]
    set tallest 0
    foreach group $groups {
        if {[dict size $placed]} {
            incr x [draw::dbu $well_gap]
        }
        set specs {}
        foreach name $group {
            lassign [dict get $table $name] kind width length
            lappend specs [list $kind $size($width) $size($length) 1 bottom]
        }
        foreach name $group device [draw::mos_row $specs] {
            lassign [draw::corner $device "" $x 0] dx dy
            dict set placed $name [list $device $dx $dy [draw::transform [lindex $device 1] "" $dx $dy]]
            incr x [draw::ring_width $device]
            set tallest [expr {max($tallest, [draw::ring_height $device])}]
        }
    }
    set row_right $x
    set capacitor [draw::capacitor $size(c_side)]

    # Terminals and track landings
    draw::channels {top bottom}
    dict for {name entry} $placed {
        lassign [dict get $table $name] - - - nets gate
        set shape [lindex $entry 3]
        foreach net $nets column [dict get $shape columns] {
            draw::reach top $net [lindex [draw::centre $column] 0] below
        }
        foreach contact [dict get $shape gates] {
            draw::reach bottom $gate [lindex [draw::centre $contact] 0] above
        }
    }
    set stack [draw::dbu $stack_x]
    set tab [draw::dbu $tab_x]
    draw::land top vout 0 0
    draw::land top vout $stack
    draw::land top vss $tab

    set p2_right [lindex [dict get [lindex [dict get $placed p2] 3] ring] 2]
    set n3_left [lindex [dict get [lindex [dict get $placed n3] 3] ring] 0]
    set link [expr {($p2_right + $n3_left) / 2}]
    draw::land top sample_b $link
    draw::land bottom sample_b $link

    set pin_x [dict create]
    set x [expr {$row_right + [draw::dbu $pin_gap]}]
    foreach net $pins {
        dict set pin_x $net $x
        draw::land [expr {$net in {rst sample} ? "bottom" : "top"}] $net $x
        incr x [draw::dbu $pin_pitch]
    }

    # Heights from the bottom edge
    draw::assign top
    draw::assign bottom
    set pad_top [draw::dbu $draw::pad_height]
    set row_bottom [expr {$pad_top + [draw::channel_height bottom]}]
    set row_top [expr {$row_bottom + $tallest}]
    draw::set_top bottom $row_bottom
    draw::set_top top [expr {$row_top + [draw::channel_height top]}]

    # Devices, stubs and ring ties
    load $cell
    dict for {name entry} $placed {
        lassign $entry device dx dy
        lassign [dict get $table $name] kind - - nets gate
        set shape [draw::place $device "" $dx [expr {$dy + $row_bottom}]]
        set ring_top [lindex [dict get $shape ring] 3]
        set supply [expr {$kind eq "pfet" ? "vdd" : "vss"}]
        foreach net $nets column [dict get $shape columns] {
            lassign [draw::centre $column] cx cy
            draw::stub top $net $cx $cy
            if {$net eq $supply} {
                draw::mcon $cx $ring_top
            }
        }
        foreach contact [dict get $shape gates] {
            lassign [draw::centre $contact] cx cy
            draw::stub bottom $gate $cx $cy
        }
    }
    draw::link sample_b $link top bottom
    dict for {net x} $pin_x {
        draw::column [expr {$net in {rst sample} ? "bottom" : "top"}] $net $x $pad_top
    }

    # Capacitor over the switches
    lassign [dict get [lindex $capacitor 1] plate] px1 py1
    set plate_left [draw::dbu $plate_x]
    set shape [draw::place $capacitor "" [expr {$plate_left - $px1}] [expr {-$py1}]]
    lassign [dict get $shape capm] cx1 cy1 cx2 cy2
    if {$cy2 < [draw::track_y top vout] + [draw::dbu 1.0]} {
        error "the switches reach above the capacitor"
    }

    # Top plate to the vout track
    set y [draw::track_y top vout]
    draw::via2 $stack $y
    draw::via3 $stack $y
    draw::patch m3 $stack $y 0.25 0.25
    draw::rect m4 [expr {$stack - [draw::dbu 0.165]}] [expr {$y - [draw::dbu 0.3]}] \
        [expr {$cx1 + [draw::dbu 1.0]}] [expr {$y + [draw::dbu 0.3]}]

    # Bottom plate tab to vss
    set y [draw::track_y top vss]
    draw::via2 $tab $y
    draw::rect m3 [expr {$tab - [draw::dbu 0.19]}] [expr {$y - [draw::dbu 0.165]}] \
        [expr {$plate_left + [draw::dbu 0.2]}] [expr {$y + [draw::dbu 0.165]}]

    draw::draw_verticals
    draw::draw_tracks

    # Ports
    set places $draw::pads
    set y [draw::track_y top vout]
    set half [draw::dbu 0.15]
    dict set places vout [list metal2 0 [expr {$y - $half}] $stack [expr {$y + $half}]]
    draw::ports $ports $places

    # Mirror copy for the master
    if {$mirror} {
        draw::mirror
    }
    draw::finish $cell
}

draw::run [info script] ramp::build

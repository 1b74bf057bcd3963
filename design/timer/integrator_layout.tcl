# Layout of the integrator, with C_az left of the transistor rows and C_int right of them

source [file join [file dirname [info script]] draw.tcl]

namespace eval integrator {
    # Devices: kind, width and length keys, fingers, column nets and gate net. A number of
    # fingers splits the width, and a size key gives that many fingers of the full width.
    # Either is the least count, because a finger wider than widest_finger is split further.
    variable devices {
        XP1  pfet load_w   load_l  1      {vdd d1}          d1
        XP2  pfet load_w   load_l  1      {vdd out}         d1
        XS3p pfet tg_pw    tg_l    1      {out vaz}         rst_m_b
        XS2p pfet tg_pw    tg_l    1      {out dummy}       hold_b
        XI1p pfet inv_pw   inv_l   1      {vdd integr_b}    integr
        XI2p pfet inv_pw   inv_l   1      {vdd rst_m_b}     rst_m
        XI3p pfet inv_pw   inv_l   1      {vdd sample_b}    sample
        XI4p pfet inv_pw   inv_l   1      {vdd preset_b}    preset
        XI5p pfet inv_pw   inv_l   1      {vdd hm}          integr
        XI6p pfet inv_pw   inv_l   1      {hm hold}         rst_m
        XI7p pfet inv_pw   inv_l   1      {vdd hold_b}      hold
        XS6p pfet tg_pw    tg_l    1      {vref vsense}     sample
        XD2  pfet sense_pw sense_l 1      {vsense vsense}   sample
        XS5p pfet tg_pw    tg_l    1      {vsense bp}       integr_b
        XS4p pfet tg_pw    tg_l    1      {bp vref}         integr
        XS1p pfet tg_pw    tg_l    1      {out vctrl}       integr_b
        XS7p pfet tg_pw    tg_l    1      {vctrl vref}      preset_b
        XF3  pfet folp_w   folp_l  1      {vdd f1}          f1
        XF4  pfet folp_w   folp_l  1      {vdd dummy}       f1

        XS3n nfet tg_nw    tg_l    1      {out vaz}         rst_m
        XS2n nfet tg_nw    tg_l    1      {out dummy}       hold
        XI1n nfet inv_nw   inv_l   1      {vss integr_b}    integr
        XI2n nfet inv_nw   inv_l   1      {vss rst_m_b}     rst_m
        XI3n nfet inv_nw   inv_l   1      {vss sample_b}    sample
        XI4n nfet inv_nw   inv_l   1      {vss preset_b}    preset
        XI5n nfet inv_nw   inv_l   1      {vss hold}        integr
        XI6n nfet inv_nw   inv_l   1      {hold vss}        rst_m
        XI7n nfet inv_nw   inv_l   1      {vss hold_b}      hold
        XS6n nfet tg_nw    tg_l    1      {vref vsense}     sample_b
        XD1  nfet dummy_w  sense_l 1      {vsense vsense}   sample_b
        XS5n nfet tg_nw    tg_l    1      {vsense bp}       integr
        XS4n nfet tg_nw    tg_l    1      {bp vref}         integr_b
        XS1n nfet tg_nw    tg_l    1      {out vctrl}       integr
        XS7n nfet tg_nw    tg_l    1      {vctrl vref}      preset

        XM3  nfet az_w     gm_l    1      {out taux}        vaz
        XM4  nfet az_w     gm_l    1      {taux d1}         vref
        XM1  nfet gm_w     gm_l    2      {tail d1}         vref
        XM2  nfet gm_w     gm_l    2      {tail out}        vsense
        XF1  nfet fol_w    fol_l   1      {f1 ftail}        vctrl
        XF2  nfet fol_w    fol_l   1      {ftail dummy}     dummy

        XM6  nfet finger_w finger_l aux_m  {vss taux}        ibias
        XM5  nfet finger_w finger_l tail_m {vss tail}        ibias
        XF5  nfet finger_w finger_l fol_m  {vss ftail}       ibias
    }

    # Rows from the top: gate side, column channel, gate channel and groups. A group
    # starts at the left edge, under a device of an earlier row, or ends at the right edge.
    # Each NMOS switch and inverter sits under its PMOS partner, whose ring is as wide, so
    # that the stubs meeting in S from both sides never order the levels in a loop.
    variable rows {
        p top    S T {
            {left XP1 XP2 XS3p XS2p XI1p XI2p XI3p XI4p XI5p XI6p XI7p
                XS6p XD2 XS5p XS4p XS1p XS7p XF3 XF4}
        }
        n bottom S G {
            {under:XS3p XS3n XS2n XI1n XI2n XI3n XI4n XI5n XI6n XI7n XS6n XD1 XS5n XS4n XS1n XS7n}
        }
        g top C G {
            {left XM3 XM4 XM1 XM2}
            {right XF1 XF2}
        }
        m top    B C {
            {left XM6 XM5}
            {right XF5}
        }
    }
    variable channels {T S G C B}

    # Levels fixed ahead of the router, from the top and from the bottom of a channel.
    # vctrl gets a level of its own in S and G to keep the logic tracks off its side, and
    # the plate nets of C_az take the levels nearest the gm row, so that one short plate
    # reaches both. These levels always fit, because vctrl meets only its own net across
    # S, nothing comes into G from above beside vctrl or vaz, and only ibias comes into
    # C from below.
    variable fixed {
        S {vctrl} {}
        G {} {vctrl vaz}
        C {vss} {}
    }

    variable pins {vdd vss ibias vref vsense preset rst_m sample integr}

    # Jumpers placed first get the x nearest their terminals
    variable first {vctrl vaz out d1}

    variable ports {
        vdd    bidirectional power
        vss    bidirectional ground
        ibias  input  analog
        vref   input  analog
        vsense input  analog
        vctrl  output analog
        preset input  signal
        rst_m  input  signal
        sample input  signal
        integr input  signal
    }

    # Offsets from the row edge beside each capacitor (um), as in the ramp. The via
    # stack's metal3 keeps 1.34 um from the MiM layer (capm.11).
    variable stack_x 0.35
    variable tab_x 1.1
    variable plate_x 1.8
    variable jumper_margin 0.5
    variable well_overhang 0.265

    # Least distance of a plate connection from the edge of the MiM layer (um)
    variable plate_margin 1.0

    # Widest finger drawn (um). It keeps the gm row short enough for one plate of C_az
    # to reach the vaz track above the row and the vss track below it.
    variable widest_finger 6.0
}

proc integrator::build {params} {
    variable devices
    variable rows
    variable channels
    variable fixed
    variable pins
    variable first
    variable ports
    variable stack_x
    variable tab_x
    variable plate_x
    variable jumper_margin
    variable well_overhang
    variable plate_margin
    variable widest_finger

    draw::begin $params {cell mirror size}

    set table [dict create]
    foreach {name kind width length fingers nets gate} $devices {
        if {[string is integer -strict $fingers]} {
            set least $fingers
            set total $size($width)
        } else {
            set least [expr {int(round($size($fingers)))}]
            set total [expr {$least * $size($width)}]
        }
        lassign [split_width $total $least $widest_finger] count finger
        dict set table $name [dict create kind $kind width $finger length $size($length) \
            count $count nets $nets gate $gate]
    }

    # Rows drawn with equal ring heights
    set drawing {}
    foreach {row side - - groups} $rows {
        lappend drawing $row $side [concat {*}[lmap group $groups {lrange $group 1 end}]]
    }
    lassign [draw::rows $drawing $table] device row_of row_height

    # Positions in x, with the right edge set by the widest row
    set at [dict create]
    set right 0
    foreach {row - - - groups} $rows {
        set width 0
        foreach group $groups {
            foreach name [lrange $group 1 end] {
                incr width [draw::ring_width [dict get $device $name]]
            }
        }
        set right [expr {max($right, $width)}]
    }
    foreach {row - - - groups} $rows {
        set end 0
        foreach group $groups {
            set names [lrange $group 1 end]
            set anchor [lindex $group 0]
            if {$anchor eq "left"} {
                set x 0
            } elseif {$anchor eq "right"} {
                set x $right
                foreach name $names {
                    incr x [expr {-[draw::ring_width [dict get $device $name]]}]
                }
            } elseif {[string match under:* $anchor]} {
                set x [lindex [dict get $at [string range $anchor 6 end]] 2]
            } else {
                error "unknown anchor $anchor"
            }
            if {$x < $end} {
                error "the groups of row $row overlap"
            }
            foreach name $names {
                lassign [draw::corner [dict get $device $name] "" $x 0] dx dy
                dict set at $name [list $dx $dy $x]
                incr x [draw::ring_width [dict get $device $name]]
            }
            if {$x > $right} {
                error "row $row reaches past the right edge"
            }
            set end $x
        }
    }

    # Terminals
    draw::channels $channels
    set stubs {}
    set index 0
    foreach {row side column_channel gate_channel groups} $rows {
        set column_side [side_of $channels $index $column_channel]
        set gate_side [side_of $channels $index $gate_channel]
        foreach group $groups {
            set supplied 0
            foreach name [lrange $group 1 end] {
                set entry [dict get $table $name]
                lassign [dict get $at $name] dx dy
                set shape [draw::transform [lindex [dict get $device $name] 1] "" $dx $dy]
                set supply [expr {[dict get $entry kind] eq "pfet" ? "vdd" : "vss"}]
                set column 0
                foreach contact [dict get $shape columns] {
                    set net [lindex [dict get $entry nets] [expr {$column % 2}]]
                    lassign [draw::centre $contact] cx cy
                    draw::reach $column_channel $net $cx $column_side
                    lappend stubs [list $name $column_channel $net $cx $cy [expr {$net eq $supply}]]
                    if {$net eq $supply} {set supplied 1}
                    incr column
                }
                foreach contact [dict get $shape gates] {
                    lassign [draw::centre $contact] cx cy
                    draw::reach $gate_channel [dict get $entry gate] $cx $gate_side
                    lappend stubs [list $name $gate_channel [dict get $entry gate] $cx $cy 0]
                }
            }

            # A group with no supply column is tied at its ends
            if {!$supplied} {
                set names [lrange $group 1 end]
                lassign [dict get $at [lindex $names 0]] - - x1
                lassign [dict get $at [lindex $names end]] - - x2
                incr x2 [draw::ring_width [dict get $device [lindex $names end]]]
                foreach x [list $x1 $x2] {
                    draw::reach $column_channel $supply $x $column_side
                    lappend stubs [list [lindex $names 0] $column_channel $supply $x tie 1]
                }
            }
        }
        incr index
    }

    # Capacitor plates, C_az on the left and C_int on the right
    set stack [draw::dbu $stack_x]
    set tab [draw::dbu $tab_x]
    draw::land G vaz [expr {-$stack}]
    draw::land C vss [expr {-$tab}]
    draw::land S vctrl [expr {$right + $stack}]
    draw::land S bp [expr {$right + $tab}]

    # Metal3 jumpers join the channels that a net reaches, and take the pins to the bottom edge
    lassign [draw::reached $channels] reached channels_of
    set low [draw::dbu $jumper_margin]
    set high [expr {$right - $low}]
    draw::spread_jumpers $reached $channels_of $first $pins $low $high

    # Heights from the bottom edge
    set levels [dict create]
    foreach {channel top bottom} $fixed {
        dict set levels $channel [list $top $bottom]
    }
    foreach channel $channels {
        set top {}
        set bottom {}
        if {[dict exists $levels $channel]} {
            lassign [dict get $levels $channel] top bottom
        }
        draw::assign $channel {} $top $bottom
    }
    lassign [draw::stack [lmap {row - - - -} $rows {set row}] $channels $row_height] base summit

    # Devices, stubs and ring ties
    set integrating [capacitor $size(cint_side) c1]
    set zeroing [capacitor $size(caz_side) c2]
    load $cell
    dict for {name offset} $at {
        lassign $offset dx dy
        draw::place [dict get $device $name] "" $dx [expr {$dy + [dict get $base [dict get $row_of $name]]}]
    }
    foreach stub $stubs {
        lassign $stub name channel net x y supply
        set up [dict get $base [dict get $row_of $name]]
        set edge [expr {$up + ([draw::track_y $channel $net] > $up ? [dict get $row_height [dict get $row_of $name]] : 0)}]
        if {$y eq "tie"} {
            set y $edge
            draw::patch m1 $x $y 0.13 0.145
        } else {
            incr y $up
        }
        draw::stub $channel $net $x $y
        if {$supply} {
            draw::mcon $x $edge
        }
    }

    # N-well over the PMOS row
    set overhang [draw::dbu $well_overhang]
    set rings {}
    dict for {name offset} $at {
        if {[dict get $table $name kind] ne "pfet"} continue
        lassign [dict get [draw::transform [lindex [dict get $device $name] 1] "" {*}[lrange $offset 0 1]] ring] x1 y1 x2 y2
        set up [dict get $base [dict get $row_of $name]]
        lappend rings [list $x1 [expr {$y1 + $up}] $x2 [expr {$y2 + $up}]]
    }
    lassign [draw::bounds $rings] x1 y1 x2 y2
    draw::rect nwell [expr {$x1 - $overhang}] [expr {$y1 - $overhang}] [expr {$x2 + $overhang}] [expr {$y2 + $overhang}]

    # C_int: top plate to the vctrl track, bottom plate to the bp track
    set places [dict create]
    set plate [draw::dbu $plate_x]
    set margin [draw::dbu $plate_margin]
    set top_y [draw::track_y S vctrl]
    set bottom_y [draw::track_y S bp]
    set shape [place_capacitor $integrating "" [expr {$right + $plate}] $top_y $bottom_y $summit $margin]
    lassign [dict get $shape capm] cx1 cy1 cx2 cy2
    set x [expr {$right + $stack}]
    set half [draw::dbu 0.3]
    stack $x $top_y
    draw::rect m4 [expr {$x - [draw::dbu 0.165]}] [expr {$top_y - $half}] [expr {$cx1 + $margin}] [expr {$top_y + $half}]
    dict set places vctrl [list metal4 $x [expr {$top_y - $half}] [expr {$cx1 + $margin}] [expr {$top_y + $half}]]
    set x [expr {$right + $tab}]
    draw::via2 $x $bottom_y
    draw::rect m3 [expr {$x - [draw::dbu 0.19]}] [expr {$bottom_y - [draw::dbu 0.165]}] \
        [expr {$right + $plate + [draw::dbu 0.2]}] [expr {$bottom_y + [draw::dbu 0.165]}]

    # C_az: top plate to the vaz track, bottom plate to the vss track
    set top_y [draw::track_y G vaz]
    set bottom_y [draw::track_y C vss]
    set shape [place_capacitor $zeroing h [expr {-$plate}] $top_y $bottom_y $summit $margin]
    lassign [dict get $shape capm] cx1 cy1 cx2 cy2
    stack [expr {-$stack}] $top_y
    draw::rect m4 [expr {$cx2 - $margin}] [expr {$top_y - $half}] [expr {-$stack + [draw::dbu 0.165]}] [expr {$top_y + $half}]
    draw::via2 [expr {-$tab}] $bottom_y
    draw::rect m3 [expr {-$plate - [draw::dbu 0.2]}] [expr {$bottom_y - [draw::dbu 0.165]}] \
        [expr {-$tab + [draw::dbu 0.19]}] [expr {$bottom_y + [draw::dbu 0.165]}]

    draw::draw_verticals
    draw::draw_jumpers 0
    draw::draw_tracks

    # Ports
    draw::ports $ports [dict merge $draw::pads $places]

    # Mirror image when the block asks for one
    if {$mirror} {
        draw::mirror
    }
    draw::finish $cell
}

# Finger count and width for a total width: the least count from the given one that
# splits it evenly on the grid into fingers no wider than widest, or failing that
# the least count that splits it evenly at all
proc integrator::split_width {total least widest} {
    set even ""
    for {set count $least} {$count <= 8 * $least + 8} {incr count} {
        set finger [draw::finger $total $count]
        if {$finger eq ""} continue
        if {$even eq ""} {
            set even [list $count $finger]
        }
        if {$finger <= $widest} {
            return [list $count $finger]
        }
    }
    if {$even eq ""} {
        error "no even split of $total um into $least or more fingers"
    }
    return $even
}

# Side of a channel from which a row's terminals reach it. Row i lies between
# channels i and i + 1.
proc integrator::side_of {channels row channel} {
    expr {[lsearch -exact $channels $channel] <= $row ? "below" : "above"}
}

# MiM capacitor under a cell name of our own, because draw::capacitor always names
# its cell _c1
proc integrator::capacitor {side suffix} {
    set name ${draw::prefix}_$suffix
    list $name [draw::draw_cell $name cap_mim_m3_1 [dict create w $side l $side nx 1 ny 1]]
}

# Capacitor with its plate's inner edge at x, as high as the top edge allows while
# both plate connections stay a margin inside the MiM layer
proc integrator::place_capacitor {capacitor orient x first second summit margin} {
    set shape [draw::transform [lindex $capacitor 1] $orient 0 0]
    lassign [dict get $shape plate] px1 py1 px2 py2
    lassign [dict get $shape capm] - cy1 - cy2
    set lowest [expr {min($first, $second) - $margin}]
    set highest [expr {max($first, $second) + $margin}]
    if {$highest - $lowest > $cy2 - $cy1} {
        error "the capacitor is too short for its plate connections"
    }
    set top [expr {max($highest, min($summit, $lowest + ($cy2 - $cy1)))}]
    set dy [expr {$top - $cy2}]
    set dx [expr {$orient eq "h" ? $x - $px2 : $x - $px1}]
    draw::place $capacitor $orient $dx $dy
}

# Via stack from a metal2 track up to metal4
proc integrator::stack {x y} {
    draw::via2 $x $y
    draw::via3 $x $y
    draw::patch m3 $x $y 0.25 0.25
}

draw::run [info script] integrator::build

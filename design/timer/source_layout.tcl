# Layout of source, drawn about its vertical centre line at x = 0

source [file join [file dirname [info script]] draw.tcl]

namespace eval source {
    # Middle column: kind, width and length keys, row, orientation, column nets
    # and gate net. The slave's switch and NAND are mirror copies ("h") of the master's.
    variable devices {
        p3  pfet casc_w  casc_l  casc   90  {src casc}     vbc
        p8  pfet inv_pw  inv_l   switch ""  {vdd gate_m}   vdd
        p7  pfet inv_pw  inv_l   switch ""  {gate_m vdd}   run_m
        p12 pfet inv_pw  inv_l   switch ""  {vdd gate_d}   gate_m
        p4  pfet steer_w steer_l switch ""  {vout_m casc}  gate_m
        p6  pfet steer_w steer_l switch ""  {casc vdump}   gate_d
        p5  pfet steer_w steer_l switch h   {vout_s casc}  gate_s
        p13 pfet inv_pw  inv_l   switch h   {vdd gate_d}   gate_s
        p9  pfet inv_pw  inv_l   switch h   {gate_s vdd}   run_s
        p10 pfet inv_pw  inv_l   switch h   {vdd gate_s}   run_m_b
        p11 pfet inv_pw  inv_l   switch ""  {vdd run_m_b}  run_m
        p14 pfet inv_pw  inv_l   switch h   {vdd run_s_b}  run_s
        n8  nfet inv_nw  inv_l   logic  ""  {vss tie_m}    vdd
        n7  nfet inv_nw  inv_l   logic  ""  {tie_m gate_m} run_m
        n12 nfet inv_nw  inv_l   logic  ""  {gate_d tie_d} gate_m
        n13 nfet inv_nw  inv_l   logic  ""  {tie_d vss}    gate_s
        n9  nfet inv_nw  inv_l   logic  h   {tie_s gate_s} run_s
        n10 nfet inv_nw  inv_l   logic  h   {vss tie_s}    run_m_b
        n11 nfet inv_nw  inv_l   logic  ""  {vss run_m_b}  run_m
        n14 nfet inv_nw  inv_l   logic  h   {vss run_s_b}  run_s
    }

    # Middle rows from the top: gate side, column channel, gate channel
    variable rows {
        casc   top    {S C} C
        switch bottom C G
        logic  top    B G
    }

    # Switch row outwards from p6, and NMOS under their gate partners
    variable left {p4 p12 p7 p8 p14}
    variable right {p5 p13 p9 p10 p11}
    variable partners {n8 p8 n7 p7 n12 p12 n13 p13 n9 p9 n10 p10 n11 p11 n14 p14}

    # Flanks from the middle out: width and length keys, column nets, gate net
    # and side. The trim device is split into two parallel halves to keep the
    # flanks alike.
    variable flanks {
        p1a fix_w  fix_l  {vdd fix} vbp left
        p2a trim_w trim_l {src vdd} vbt left
        p1b fix_w  fix_l  {src fix} vbp right
        p2b trim_w trim_l {src vdd} vbt right
    }

    # A flank device is turned on its side when that makes it narrower and
    # keeps it within this height (um).
    variable flank_height 22.0
    variable flank_gap 1.9

    variable pairs {{vout_m vout_s} {gate_m gate_s} {tie_m tie_s} {run_m run_s} {run_m_b run_s_b}}
    variable pins {vdd vss run_m run_s vdump}
    variable mirrors {gate_s gate_m run_s run_m vss vdump}

    # Bias pins leave the bottom edge in the gaps beside the middle, away from
    # the logic's pins, and vbc leaves the top edge.
    variable side_pins {vbt left vbp right}
    variable top_pins {vbc}

    # Levels fixed ahead of the router, from the top and from the bottom of each
    # channel. casc lies next to its cascode with vdd under it, and vss parts the
    # logic in B from the bias tracks in V, and the bias tracks from the pins.
    variable fixed {
        S {} {}
        C {casc vdd} {}
        G {vdd} {}
        B {} {vss}
        V {} {vss}
    }

    # Spacing of the ties between a flank's plate and its ring (um)
    variable tie_pitch 5.0

    variable ports {
        vdd    bidirectional power
        vss    bidirectional ground
        vbp    input  analog
        vbt    input  analog
        vbc    input  analog
        run_m  input  signal
        run_s  input  signal
        vout_m output analog
        vout_s output analog
        vdump  bidirectional analog
    }
}

proc source::build {params} {
    variable devices
    variable rows
    variable left
    variable right
    variable partners
    variable flanks
    variable flank_gap
    variable pairs
    variable pins
    variable mirrors
    variable side_pins
    variable top_pins
    variable fixed
    variable tie_pitch
    variable ports

    draw::begin $params {cell mirror size}

    set table [dict create]
    foreach {name kind width length row orient nets gate} $devices {
        dict set table $name [dict create kind $kind row $row orient $orient nets $nets gate $gate \
            width $size($width) length $size($length)]
    }
    set gate_side [dict create]
    set column_channel [dict create]
    set gate_channel [dict create]
    foreach {row side columns gates} $rows {
        dict set gate_side $row $side
        dict set column_channel $row $columns
        dict set gate_channel $row $gates
    }

    # Middle rows
    set device [dict create]
    foreach {row - - -} $rows {
        set names {}
        set specs {}
        dict for {name entry} $table {
            if {[dict get $entry row] ne $row} continue
            lappend names $name
            lappend specs [list [dict get $entry kind] [dict get $entry width] [dict get $entry length] 1 \
                [dict get $gate_side $row]]
        }
        foreach name $names drawn [draw::mos_row $specs] {
            dict set device $name $drawn
        }
    }

    # Flank devices
    set halves [draw::finger $size(trim_w) 2]
    foreach {name width_key length_key nets gate side} $flanks {
        set width $size($width_key)
        if {$width_key eq "trim_w"} {
            if {$halves eq ""} {
                if {$side eq "left"} continue
            } else {
                set width $halves
            }
        }
        lassign [flank_device $width $size($length_key) $side] drawn orient
        dict set device $name $drawn
        dict set table $name [dict create kind pfet row flank orient $orient nets $nets gate $gate side $side]
    }

    # Positions in x
    set at [dict create]
    set half [expr {[draw::ring_width [dict get $device p3] 90] / 2}]
    put p3 [expr {-$half}]

    set half [expr {[draw::ring_width [dict get $device p6]] / 2}]
    put p6 [expr {-$half}]
    set x [expr {-$half}]
    foreach name $left {
        incr x [expr {-[draw::ring_width [dict get $device $name]]}]
        put $name $x
    }
    set x $half
    foreach name $right {
        put $name $x
        incr x [draw::ring_width [dict get $device $name]]
    }

    foreach {name partner} $partners {
        set shape [draw::transform [lindex [dict get $device $partner] 1] [dict get $table $partner orient] {*}[dict get $at $partner]]
        lassign [draw::centre [dict get $shape ring]] middle
        set width [draw::ring_width [dict get $device $name]]
        if {$width != [draw::ring_width [dict get $device $partner]]} {
            error "$name and $partner have rings of different widths"
        }
        put $name [expr {$middle - $width / 2}]
    }

    set middle 0
    dict for {name offset} $at {
        lassign [dict get [shape_of $name] ring] x1 - x2 -
        set middle [expr {max($middle, -$x1, $x2)}]
    }

    set gap [draw::dbu $flank_gap]
    set left_x [expr {-$middle - $gap}]
    set right_x [expr {$middle + $gap}]
    dict for {name entry} $table {
        if {[dict get $entry row] ne "flank"} continue
        set width [draw::ring_width [dict get $device $name] [dict get $entry orient]]
        if {[dict get $entry side] eq "left"} {
            incr left_x [expr {-$width}]
            put $name $left_x
            incr left_x [expr {-$gap / 3}]
        } else {
            put $name $right_x
            incr right_x [expr {$width + $gap / 3}]
        }
    }

    set shapes [dict create]
    set extent $middle
    dict for {name offset} $at {
        set shape [shape_of $name]
        dict set shapes $name $shape
        lassign [dict get $shape ring] x1 - x2 -
        set extent [expr {max($extent, -$x1, $x2)}]
    }
    set edge [expr {$extent + [draw::dbu 0.45]}]

    # Terminals. The flanks reach V, a channel of their own under B, so that
    # no logic track runs beside a bias track.
    draw::channels {S C G B V}
    set stubs {}
    dict for {name shape} $shapes {
        set entry [dict get $table $name]
        set row [dict get $entry row]
        set nets [dict get $entry nets]
        set columns [dict get $shape columns]
        if {$row eq "casc"} continue
        if {$row eq "flank"} {
            if {[dict get $entry orient] eq "90"} {
                set targets [list S below V above]
            } else {
                set targets [lrepeat [llength $columns] S below]
            }
            set gates {V above}
        } else {
            set side [expr {$row eq "logic" ? "above" : "below"}]
            set targets {}
            foreach column $columns {
                lappend targets [dict get $column_channel $row] $side
            }
            set gates [list [dict get $gate_channel $row] [expr {$side eq "above" ? "below" : "above"}]]
        }
        set index 0
        foreach column $columns {channel side} $targets {
            set net [lindex $nets [expr {$index % 2}]]
            lassign [draw::centre $column] cx cy
            draw::reach $channel $net $cx $side
            lappend stubs [list $name $channel $net $cx $cy column]
            incr index
        }
        lassign $gates channel side
        foreach contact [dict get $shape gates] {
            lassign [draw::centre $contact] cx cy
            draw::reach $channel [dict get $entry gate] $cx $side
            lappend stubs [list $name $channel [dict get $entry gate] $cx $cy gate]
        }
    }

    set shape [dict get $shapes p3]
    lassign [dict get $shape columns] upper lower
    set x [clear_x S src $upper below]
    draw::reach S src $x below
    lappend stubs [list p3 S src $x [lindex [draw::centre $upper] 1] column]
    lassign [draw::centre $lower] x y
    draw::reach C casc $x above
    lappend stubs [list p3 C casc $x $y column]
    foreach contact [dict get $shape gates] {
        lassign [draw::centre $contact] cx cy
        draw::reach S vbc $cx below
        lappend stubs [list p3 S vbc $cx $cy gate]
    }

    # Ramp outputs leave C just outside the middle
    set crossing [expr {$middle + [draw::dbu 0.5]}]
    draw::land C vout_m [expr {-$crossing}] 0.2
    draw::land C vout_s $crossing 0.2

    # Metal3 jumpers in the middle column join the channels a net reaches and
    # take every pin to the bottom edge. The slave's jumpers mirror the master's,
    # and vss mirrors vdump, so that both runs cross the bias tracks amid the same
    # neighbours. The vdd jumper runs through every channel, so it goes down the
    # centre line, where it crosses neither ramp output.
    lassign [draw::reached {S C G B V}] reached channels_of

    # Shields join their net's jumper
    foreach {channel first last} $fixed {
        foreach net [concat $first $last] {
            if {[dict exists $channels_of $net]} {
                dict set channels_of $net $channel 1
            }
        }
    }
    set inside [expr {$middle - [draw::dbu 0.3]}]
    set spread [dict create]
    foreach net [concat {vdd gate_m gate_s run_m run_s vdump vss} [lsort [dict keys $channels_of]]] {
        if {[dict exists $spread $net] || ![dict exists $channels_of $net]} continue
        if {[dict exists $side_pins $net] || $net in $top_pins} continue
        set channels [dict keys [dict get $channels_of $net]]
        set pin [expr {$net in $pins}]
        if {!$pin && [llength $channels] < 2} continue
        set xs [dict get $reached $net]
        set preferred [expr {round([tcl::mathop::+ {*}$xs] / double([llength $xs]))}]
        if {[dict exists $mirrors $net] && [dict exists $spread [dict get $mirrors $net]]} {
            set preferred [expr {-[dict get $spread [dict get $mirrors $net]]}]
        } elseif {$net eq "vdd"} {
            set preferred 0
        }
        set preferred [expr {max(-$inside, min($inside, $preferred))}]
        draw::jumper $net $preferred $channels $pin
        dict set spread $net [lindex [draw::resolve_jumpers [expr {-$inside}] $inside] 0]
    }
    dict for {net other} $mirrors {
        if {[dict exists $spread $net] && [dict get $spread $net] != -[dict get $spread $other]} {
            puts "source_layout: the jumpers of $other and $net are not mirror copies"
        }
    }

    # Bias pins go one to a gap, and a net that reaches only one side takes
    # that side's gap
    set gap [draw::dbu $flank_gap]
    set clear [draw::dbu 0.35]
    set bound {}
    set free {}
    foreach {net side} $side_pins {
        set xs [dict get $reached $net]
        if {[tcl::mathfunc::max {*}$xs] < 0} {
            lappend bound $net left
        } elseif {[tcl::mathfunc::min {*}$xs] > 0} {
            lappend bound $net right
        } else {
            lappend free $net $side
        }
    }
    set used {}
    foreach {net side} [concat $bound $free] {
        if {$side in $used && [dict exists $free $net]} {
            set side [expr {$side eq "left" ? "right" : "left"}]
        }
        lappend used $side
        set low [expr {$middle + $clear}]
        set high [expr {$middle + $gap - $clear}]
        if {$side eq "left"} {
            lassign [list [expr {-$high}] [expr {-$low}]] low high
        }
        draw::jumper $net [expr {($low + $high) / 2}] [dict keys [dict get $channels_of $net]] 1
        draw::resolve_jumpers $low $high
    }
    foreach net $top_pins {
        set xs [dict get $reached $net]
        set preferred [expr {round([tcl::mathop::+ {*}$xs] / double([llength $xs]))}]
        draw::jumper $net $preferred [dict keys [dict get $channels_of $net]] top
        draw::resolve_jumpers [expr {-$inside}] $inside
    }

    # Supply shields span the channel's other tracks, the ramp outputs aside
    foreach {channel first last} $fixed {
        set spans [dict remove [draw::spans $channel] vout_m vout_s]
        if {![dict size $spans]} continue
        set low [tcl::mathfunc::min {*}[lmap span [dict values $spans] {lindex $span 0}]]
        set high [tcl::mathfunc::max {*}[lmap span [dict values $spans] {lindex $span 1}]]
        foreach net [concat $first $last] {
            if {$net ni {vdd vss} || ![dict exists $spans $net]} continue
            draw::land $channel $net $low 0
            draw::land $channel $net $high 0
        }
    }

    # Tracks and heights, with the flanks hung from S down to V
    foreach {channel first last} $fixed {
        draw::assign $channel $pairs $first $last
    }
    set y [draw::dbu $draw::pad_height]
    incr y [draw::channel_height V]
    draw::set_top V $y
    set flank_bottom $y
    set base [dict create]
    foreach {channel row} {B logic G switch C casc} {
        incr y [draw::channel_height $channel]
        draw::set_top $channel $y
        dict set base $row $y
        set tallest 0
        dict for {name entry} $table {
            if {[dict get $entry row] ne $row} continue
            set tallest [expr {max($tallest, [draw::ring_height [dict get $device $name] [dict get $entry orient]])}]
        }
        incr y $tallest
    }
    dict for {name entry} $table {
        if {[dict get $entry row] ne "flank"} continue
        set y [expr {max($y, $flank_bottom + [draw::ring_height [dict get $device $name] [dict get $entry orient]])}]
    }
    set hang $y
    set summit [expr {$y + [draw::channel_height S]}]
    draw::set_top S $summit

    # Devices, stubs and ring ties
    load $cell
    set lift [dict create]
    dict for {name offset} $at {
        lassign $offset dx dy
        set entry [dict get $table $name]
        if {[dict get $entry row] eq "flank"} {
            set up [expr {$hang - [draw::ring_height [dict get $device $name] [dict get $entry orient]]}]
        } else {
            set up [dict get $base [dict get $entry row]]
        }
        dict set lift $name $up
        draw::place [dict get $device $name] [dict get $entry orient] $dx [expr {$dy + $up}]
    }
    foreach stub $stubs {
        lassign $stub name channel net x y kind
        set up [dict get $lift $name]
        draw::stub $channel $net $x [expr {$y + $up}]
        set supply [expr {[dict get $table $name kind] eq "pfet" ? "vdd" : "vss"}]
        if {$kind eq "column" && $net eq $supply} {
            lassign [dict get $shapes $name ring] - y1 - y2
            draw::mcon $x [expr {$up + ($channel in {S C} ? $y2 : $y1)}]
        }
    }

    # N-wells over the middle and each flank
    set wide 0
    dict for {name entry} $table {
        if {[dict get $entry kind] ne "pfet" || [dict get $entry row] eq "flank"} continue
        lassign [dict get $shapes $name ring] x1 - x2 -
        set wide [expr {max($wide, -$x1, $x2)}]
    }
    set overhang [draw::dbu 0.265]
    set low [expr {[dict get $base switch] - $overhang}]
    set high [expr {[dict get $base casc] + [draw::ring_height [dict get $device p3] 90] + $overhang}]
    draw::rect nwell [expr {-$wide - $overhang}] $low [expr {$wide + $overhang}] $high
    foreach side {left right} {
        set rings {}
        dict for {name entry} $table {
            if {[dict get $entry row] ne "flank" || [dict get $entry side] ne $side} continue
            lassign [dict get $shapes $name ring] x1 y1 x2 y2
            set up [dict get $lift $name]
            lappend rings [list $x1 [expr {$y1 + $up}] $x2 [expr {$y2 + $up}]]
        }
        if {[llength $rings]} {
            lassign [draw::bounds $rings] x1 y1 x2 y2
            draw::rect nwell [expr {$x1 - $overhang}] [expr {$y1 - $overhang}] \
                [expr {$x2 + $overhang}] [expr {$y2 + $overhang}]
        }
    }

    # Metal2 plates tied to vdd cover each flank, and the ramp outputs cross
    # them on metal4. Ties sit on the ring sides that no gate contact runs along.
    set places [dict create]
    set half [draw::dbu 0.15]
    set margin [draw::dbu 0.2]
    set step [draw::dbu $tie_pitch]
    foreach side {left right} {
        set rings {}
        set ties 0
        dict for {name entry} $table {
            if {[dict get $entry row] ne "flank" || [dict get $entry side] ne $side} continue
            set up [dict get $lift $name]
            lassign [dict get $shapes $name ring] x1 y1 x2 y2
            lappend rings [list $x1 [expr {$y1 + $up}] $x2 [expr {$y2 + $up}]]
            set count [expr {max(1, ($y2 - $y1) / $step)}]
            foreach x [list $x1 $x2] {
                for {set index 0} {$index < $count} {incr index} {
                    set y [expr {$y1 + ($y2 - $y1) * (2 * $index + 1) / (2 * $count)}]
                    if {[near_gate [dict get $shapes $name gates] $x $y]} continue
                    draw::mcon $x [expr {$y + $up}]
                    draw::via1 $x [expr {$y + $up}]
                    incr ties
                }
            }
        }
        if {![llength $rings]} continue
        if {!$ties} {
            error "the $side flank's plate has no ring side to tie to"
        }
        lassign [draw::bounds $rings] x1 y1 x2 y2
        draw::rect m2 [expr {$x1 - $margin}] [expr {$y1 - $margin}] [expr {$x2 + $margin}] [expr {$y2 + $margin}]
    }
    foreach {net sign} {vout_m -1 vout_s 1} {
        set y [draw::track_y C $net]
        draw::via2 [expr {$sign * $crossing}] $y
        draw::via3 [expr {$sign * $crossing}] $y
        draw::patch m3 [expr {$sign * $crossing}] $y 0.25 0.25
        draw::rect m4 [expr {$sign * $crossing}] [expr {$y - $half}] [expr {$sign * $edge}] [expr {$y + $half}]
        dict set places $net [list metal4 [expr {$sign * $edge}] [expr {$y - $half}] \
            [expr {$sign * ($edge - [draw::dbu 0.4])}] [expr {$y + $half}]]
    }

    draw::draw_verticals
    draw::draw_jumpers 0 $summit
    draw::draw_tracks

    # Ports
    set places [dict merge $places $draw::pads]
    draw::ports $ports $places

    draw::finish $cell
}

# Flank device, turned or in fingers, whichever is narrower within the flank
# height. A turned device has its gate contacts on the outer side, away from the logic.
proc source::flank_device {width length side} {
    variable flank_height
    set options {}
    set turned [draw::mos pfet $width $length 1 [expr {$side eq "left" ? "bottom" : "top"}]]
    lappend options [list $turned 90]
    for {set count 1} {$count <= 8} {incr count} {
        set finger [draw::finger $width $count]
        if {$finger eq ""} break
        lappend options [list [draw::mos pfet $finger $length $count bottom] ""]
        if {$finger + 1.5 <= $flank_height} break
    }
    set best ""
    foreach option $options {
        lassign $option drawn orient
        set height [draw::um [draw::ring_height $drawn $orient]]
        set width [draw::um [draw::ring_width $drawn $orient]]
        set fits [expr {$height <= $flank_height}]
        set score [expr {$fits ? $width : 1e6 + $height}]
        if {$best eq "" || $score < [lindex $best 0]} {
            set best [list $score $option]
        }
    }
    return [lindex $best 1]
}

# Gate contacts within reach of a ring tie at x, y
proc source::near_gate {gates x y} {
    set reach [draw::dbu 0.6]
    foreach gate $gates {
        lassign $gate x1 y1 x2 y2
        if {$x > $x1 - $reach && $x < $x2 + $reach && $y > $y1 - $reach && $y < $y2 + $reach} {
            return 1
        }
    }
    return 0
}

# Ring offsets for x, bottom at y = 0
proc source::put {name x} {
    upvar 1 at at device device table table
    set orient [dict get $table $name orient]
    lassign [draw::corner [dict get $device $name] $orient $x 0] dx dy
    dict set at $name [list $dx $dy]
}

proc source::shape_of {name} {
    upvar 1 at at device device table table
    draw::transform [lindex [dict get $device $name] 1] [dict get $table $name orient] {*}[dict get $at $name]
}

# Stub x on a strip, clear of other nets' stubs from the other side. A strip
# too short for that takes its middle, and the levels keep the stubs apart.
proc source::clear_x {channel net strip side} {
    lassign $strip x1 - x2 -
    set inner [draw::dbu 0.2]
    set near [draw::dbu 0.45]
    set step [draw::dbu 0.05]
    set middle [expr {($x1 + $x2) / 2}]
    for {set offset 0} {$offset <= ($x2 - $x1) / 2} {incr offset $step} {
        foreach x [list [expr {$middle - $offset}] [expr {$middle + $offset}]] {
            if {$x < $x1 + $inner || $x > $x2 - $inner} continue
            set good 1
            foreach one [dict get $draw::reaches $channel] {
                lassign $one other u from
                if {$other ne $net && $from ne $side && abs($u - $x) < $near} {set good 0}
            }
            if {$good} {return $x}
        }
    }
    return $middle
}

draw::run [info script] source::build

# Drawing and routing procedures shared by the timer's layout generators

namespace eval draw {
    variable grid 0.005

    # Floorplan sizes in um
    variable pitch 0.6
    variable track_width 0.3
    variable stub_width 0.26
    variable margin 0.75
    variable overhang 0.3
    variable jumper_pitch 0.7
    variable pad_width 0.4
    variable pad_height 0.6
    variable ring_reach 0.35

    variable prefix ""
    variable drawn {}
    variable order {}
    variable reaches {}
    variable landings {}
    variable levels {}
    variable counts {}
    variable tops {}
    variable verticals {}
    variable landed {}
    variable requests {}
    variable jumpers {}
    variable pads {}
}

proc draw::dbu {value} {
    variable grid
    expr {int(round($value / $grid))}
}

proc draw::um {value} {
    variable grid
    expr {$value * $grid}
}

proc draw::rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values $x1 $y1 $x2 $y2
    paint $layer
}

proc draw::patch {layer x y half_width half_height} {
    rect $layer [expr {$x - [dbu $half_width]}] [expr {$y - [dbu $half_height]}] \
        [expr {$x + [dbu $half_width]}] [expr {$y + [dbu $half_height]}]
}

# Vias

proc draw::mcon {x y} {
    patch mcon $x $y 0.085 0.085
}

proc draw::via1 {x y} {
    patch via1 $x $y 0.13 0.13
    patch m1 $x $y 0.13 0.18
    patch m2 $x $y 0.18 0.13
}

proc draw::via2 {x y} {
    patch via2 $x $y 0.14 0.14
    patch m2 $x $y 0.19 0.14
    patch m3 $x $y 0.19 0.165
}

proc draw::via3 {x y} {
    patch via3 $x $y 0.16 0.16
    patch m4 $x $y 0.165 0.165
    patch m3 $x $y 0.21 0.16
}

# Set-up

# Magic names a cell after the whole path it is saved to, so we work inside
# build/mag and clear this cell's files first, which load would read back.
# A parameter file read into the caller, the names it must set checked, its sizes rounded
# and its cell opened
proc draw::begin {params names} {
    uplevel 1 [list source $params]
    foreach name $names {
        if {![uplevel 1 [list info exists $name]]} {
            error "$params does not set $name"
        }
    }
    if {"size" in $names} {
        uplevel 1 {draw::round_sizes size}
    }
    start [uplevel 1 {set cell}]
}

proc draw::start {cell} {
    variable grid
    variable prefix $cell
    file mkdir build/mag build/gds
    cd build/mag
    file delete {*}[glob -nocomplain $cell.mag ${cell}_*.mag]
    units internal
    snap internal
    set grid [cif scale out]
}

# Sizes are rounded to 10 nm, because every device is drawn about its centre
# and a half size must land on the 5 nm grid. LVS allows 1%, we allow half that.
proc draw::round_sizes {name} {
    upvar 1 $name size
    foreach key [lsort [array names size]] {
        set value $size($key)
        set drawn [expr {round($value * 100.0) / 100.0}]
        if {abs($drawn - $value) > 0.005 * $value} {
            error "size $key = $value is too small to round to 10 nm"
        }
        if {$drawn != $value} {
            puts "layout: $key drawn as $drawn instead of $value"
        }
        set size($key) $drawn
    }
}

# Finger width of an equal split on the 10 nm grid, or "" when none fits
proc draw::finger {width count} {
    set finger [expr {round($width / $count * 100.0) / 100.0}]
    if {$finger < 0.42 || abs($finger * $count - $width) > 0.005 * $width} {
        return ""
    }
    return $finger
}

# Rectangles

proc draw::bounds {rects} {
    set x1 Inf; set y1 Inf; set x2 -Inf; set y2 -Inf
    foreach r $rects {
        lassign $r a b c d
        set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
    }
    list $x1 $y1 $x2 $y2
}

proc draw::centre {box} {
    lassign $box x1 y1 x2 y2
    list [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]
}

# Groups of rectangles that overlap in x
proc draw::columns {rects} {
    set groups {}
    foreach r [lsort -integer -index 0 $rects] {
        if {[llength $groups] && [lindex $r 0] <= [lindex $groups end 2]} {
            lset groups end [bounds [list [lindex $groups end] $r]]
        } else {
            lappend groups $r
        }
    }
    return $groups
}

# Device cells

# The generators return no geometry, so the saved .mag is read back to find
# the diffusion contact columns, the gate contacts, the ring and the plates.
proc draw::read_shape {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set layer ""
    set layers [dict create]
    set ring {}
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            dict lappend layers $layer [list $a $b $c $d]
        } elseif {[regexp {FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            set ring [list $a $b $c $d]
        }
    }
    set shape [dict create ring $ring]
    if {[dict exists $layers mimcap]} {
        dict set shape capm [bounds [dict get $layers mimcap]]
        dict set shape plate [bounds [dict get $layers metal3]]
        return $shape
    }
    set contacts {}
    foreach kind {pdiffc ndiffc} {
        if {[dict exists $layers $kind]} {lappend contacts {*}[dict get $layers $kind]}
    }
    dict set shape columns [columns $contacts]
    dict set shape gates [columns [dict get $layers polycont]]
    return $shape
}

# Kit MOS device, drawn once for each parameter set
proc draw::mos {kind width length count gate {stretch 0}} {
    variable prefix
    variable drawn
    variable ring_reach
    set parameters [dict create w $width l $length nf $count m 1 guard 1 \
        topc [expr {$gate eq "top"}] botc [expr {$gate eq "bottom"}] \
        set_y_to_guard [expr {$ring_reach + $stretch}]]
    set key [list $kind $parameters]
    if {![dict exists $drawn $key]} {
        set name ${prefix}_[expr {[dict size $drawn] + 1}]
        dict set drawn $key [list $name [draw_cell $name [kit_mos $kind] $parameters]]
    }
    return [dict get $drawn $key]
}

# Kit device of a MOS kind, whose flavour follows the voltage (pfet_lvt is pfet_01v8_lvt)
proc draw::kit_mos {kind} {
    lassign [split $kind _] type flavour
    if {$flavour eq ""} {
        return ${type}_01v8
    }
    return ${type}_01v8_$flavour
}

proc draw::capacitor {side} {
    variable prefix
    set name ${prefix}_c1
    list $name [draw_cell $name cap_mim_m3_1 [dict create w $side l $side nx 1 ny 1]]
}

# Kit resistor of some segments in one ring, read back for its contacts and ring
proc draw::resistor {length segments} {
    variable prefix
    set name ${prefix}_r1
    load $name
    select top cell
    erase *
    box values 0 0 0 0
    set defaults [sky130::sky130_fd_pr__res_xhigh_po_0p35_defaults]
    sky130::sky130_fd_pr__res_xhigh_po_0p35_draw [dict merge $defaults [dict create l $length nx $segments]]
    save $name

    set handle [open $name.mag]
    set text [read $handle]
    close $handle
    set layer ""
    set contacts {}
    set ring {}
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {$layer eq "xpolycontact" && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            lappend contacts [list $a $b $c $d]
        } elseif {[regexp {FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            set ring [list $a $b $c $d]
        }
    }
    if {[llength $contacts] != 2 * $segments} {
        error "the resistor has [llength $contacts] contacts instead of [expr {2 * $segments}]"
    }
    list $name [dict create ring $ring columns $contacts]
}

# Devices of rows given as {row side names}, each row drawn with equal ring heights from
# the kind, width, length and count of its names' table entries: the drawn device of each
# name, its row, and each row's height
proc draw::rows {rows table} {
    set device [dict create]
    set row_of [dict create]
    set row_height [dict create]
    foreach {row side names} $rows {
        set specs {}
        foreach name $names {
            dict set row_of $name $row
            set entry [dict get $table $name]
            lappend specs [list [dict get $entry kind] [dict get $entry width] [dict get $entry length] \
                [dict get $entry count] $side]
        }
        set tallest 0
        foreach name $names drawn [mos_row $specs] {
            dict set device $name $drawn
            set tallest [expr {max($tallest, [ring_height $drawn])}]
        }
        dict set row_height $row $tallest
    }
    return [list $device $row_of $row_height]
}

# Heights of rows and channels stacked from the bottom edge, with the first channel on top
# and row i between channels i and i + 1: each row's base, and the top edge
proc draw::stack {names channels row_height} {
    variable pad_height
    set y [dbu $pad_height]
    set base [dict create]
    for {set index [llength $names]} {$index > 0} {incr index -1} {
        set row [lindex $names $index-1]
        set channel [lindex $channels $index]
        incr y [channel_height $channel]
        set_top $channel $y
        dict set base $row $y
        incr y [dict get $row_height $row]
    }
    incr y [channel_height [lindex $channels 0]]
    set_top [lindex $channels 0] $y
    return [list $base $y]
}

proc draw::draw_cell {name kind parameters} {
    load $name
    select top cell
    erase *
    box values 0 0 0 0
    set defaults [sky130::sky130_fd_pr__${kind}_defaults]
    sky130::sky130_fd_pr__${kind}_draw [dict merge $defaults $parameters]
    save $name
    return [read_shape $name.mag]
}

# Ring heights of devices that abut in a row are made equal, because where a
# shorter ring meets a taller one in a T the tap contacts end too close (licon.2).
proc draw::mos_row {specs} {
    set shapes {}
    set tallest 0
    foreach spec $specs {
        set device [mos {*}$spec]
        lassign [dict get [lindex $device 1] ring] - y1 - y2
        set tallest [expr {max($tallest, $y2 - $y1)}]
        lappend shapes $device
    }
    set result {}
    foreach spec $specs device $shapes {
        lassign [dict get [lindex $device 1] ring] - y1 - y2
        set extra [expr {$tallest - ($y2 - $y1)}]
        if {$extra} {
            set device [mos {*}$spec [um [expr {$extra / 2.0}]]]
        }
        lappend result $device
    }
    return $result
}

# Placement. Orientation "h" mirrors sideways and "90" turns clockwise, which
# puts a device's leftmost column on top. Shapes keep the device's own column order.

proc draw::turn {rect orient dx dy} {
    lassign $rect x1 y1 x2 y2
    switch -- $orient {
        "" {set r [list $x1 $y1 $x2 $y2]}
        h {set r [list [expr {-$x2}] $y1 [expr {-$x1}] $y2]}
        90 {set r [list $y1 [expr {-$x2}] $y2 [expr {-$x1}]]}
        default {error "unknown orientation $orient"}
    }
    lassign $r x1 y1 x2 y2
    list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]
}

proc draw::transform {shape orient dx dy} {
    set moved [dict create]
    dict for {key value} $shape {
        if {$key in {columns gates}} {
            set list {}
            foreach r $value {lappend list [turn $r $orient $dx $dy]}
            dict set moved $key $list
        } else {
            dict set moved $key [turn $value $orient $dx $dy]
        }
    }
    return $moved
}

proc draw::place {device orient x y} {
    lassign $device name shape
    getcell $name {*}$orient child 0 0 parent $x $y
    return [transform $shape $orient $x $y]
}

# Offsets for a ring corner at x, y
proc draw::corner {device orient x y} {
    lassign [dict get [transform [lindex $device 1] $orient 0 0] ring] x1 y1
    list [expr {$x - $x1}] [expr {$y - $y1}]
}

proc draw::ring_width {device {orient ""}} {
    lassign [dict get [transform [lindex $device 1] $orient 0 0] ring] x1 - x2 -
    expr {$x2 - $x1}
}

proc draw::ring_height {device {orient ""}} {
    lassign [dict get [transform [lindex $device 1] $orient 0 0] ring] - y1 - y2
    expr {$y2 - $y1}
}

# Channels of metal2 tracks, one net a track

proc draw::channels {names} {
    variable order $names
    variable reaches
    variable landings
    foreach name $names {
        dict set reaches $name {}
        dict set landings $name {}
    }
}

# Stub terminal in a channel
proc draw::reach {channel net x side} {
    variable reaches
    dict lappend reaches $channel [list $net $x $side]
    land $channel $net $x
}

# Stub positions of each net over some channels, and the channels that each net reaches
proc draw::reached {channels} {
    variable reaches
    set positions [dict create]
    set channels_of [dict create]
    foreach channel $channels {
        foreach one [dict get $reaches $channel] {
            lassign $one net x
            dict lappend positions $net $x
            dict set channels_of $net $channel 1
        }
    }
    return [list $positions $channels_of]
}

# Point on a net's track
proc draw::land {channel net x {extra ""}} {
    variable landings
    variable overhang
    if {$extra eq ""} {
        set extra $overhang
    }
    dict lappend landings $channel [list $net $x [dbu $extra]]
}

proc draw::spans {channel} {
    variable landings
    set spans [dict create]
    foreach landing [dict get $landings $channel] {
        lassign $landing net x extra
        set low [expr {$x - $extra}]
        set high [expr {$x + $extra}]
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] a b
            set low [expr {min($a, $low)}]
            set high [expr {max($b, $high)}]
        }
        dict set spans $net [list $low $high]
    }
    return $spans
}

# Levels are counted from the top. A stub from above must end above any other
# net's stub that comes up from below at the same x, so nets are levelled in
# that order and packed left to right. Paired nets share a level. Nets in top
# take the first levels in that order and nets in bottom the last, each alone,
# which is how supply tracks are made into shields.
proc draw::assign {channel {pairs {}} {top {}} {bottom {}}} {
    variable reaches
    variable levels
    variable counts
    variable stub_width
    set spans [spans $channel]
    set near [dbu [expr {$stub_width + 0.19}]]
    set gap [dbu 0.3]

    set above [dict create]
    dict for {net span} $spans {dict set above $net {}}
    foreach one [dict get $reaches $channel] {
        lassign $one net_a x_a side_a
        if {$side_a ne "above"} continue
        foreach two [dict get $reaches $channel] {
            lassign $two net_b x_b side_b
            if {$side_b ne "below" || $net_a eq $net_b || abs($x_a - $x_b) >= $near} continue
            if {$net_a ni [dict get $above $net_b]} {
                dict lappend above $net_b $net_a
            }
        }
    }

    set partner [dict create]
    foreach pair $pairs {
        lassign $pair a b
        if {![dict exists $spans $a] || ![dict exists $spans $b]} continue
        lassign [dict get $spans $a] a1 a2
        lassign [dict get $spans $b] b1 b2
        if {$a1 < $b2 + $gap && $b1 < $a2 + $gap} continue
        dict set partner $a $b
        dict set partner $b $a
    }

    set top [lmap net $top {expr {[dict exists $spans $net] ? $net : [continue]}}]
    set bottom [lmap net $bottom {expr {[dict exists $spans $net] ? $net : [continue]}}]
    set placed [dict create]
    set level 0
    foreach net $top {
        dict set placed $net $level
        incr level
    }
    while {[dict size $placed] < [dict size $spans] - [llength $bottom]} {
        set ready {}
        dict for {net span} $spans {
            if {[dict exists $placed $net] || $net in $bottom} continue
            set free 1
            foreach other [dict get $above $net] {
                if {![dict exists $placed $other] || [dict get $placed $other] >= $level} {
                    set free 0
                }
            }
            if {$free} {lappend ready [list $net [lindex $span 0]]}
        }
        if {![llength $ready]} {
            error "channel $channel: stubs from above and below cross in a loop"
        }
        set taken {}
        foreach item [lsort -integer -index 1 $ready] {
            set net [lindex $item 0]
            if {[dict exists $placed $net]} continue
            set group [list $net]
            if {[dict exists $partner $net]} {
                set other [dict get $partner $net]
                if {[lsearch -index 0 $ready $other] < 0} continue
                lappend group $other
            }
            set fits 1
            foreach member $group {
                lassign [dict get $spans $member] low high
                foreach span $taken {
                    if {$low < [lindex $span 1] + $gap && [lindex $span 0] < $high + $gap} {
                        set fits 0
                    }
                }
            }
            if {!$fits} continue
            foreach member $group {
                lappend taken [dict get $spans $member]
                dict set placed $member $level
            }
        }
        if {![llength $taken]} {
            # split a stalled pair
            dict set placed [lindex [lsort -integer -index 1 $ready] 0 0] $level
        }
        incr level
    }
    foreach net $bottom {
        dict set placed $net $level
        incr level
    }
    dict for {net uppers} $above {
        foreach upper $uppers {
            if {[dict get $placed $upper] >= [dict get $placed $net]} {
                error "channel $channel: $upper must lie above $net"
            }
        }
    }
    dict set levels $channel $placed
    dict set counts $channel $level
    return $level
}

proc draw::channel_height {channel {least 1.2}} {
    variable counts
    variable margin
    variable pitch
    set count [dict get $counts $channel]
    if {$count == 0} {
        return [dbu $least]
    }
    dbu [expr {2 * $margin + ($count - 1) * $pitch}]
}

proc draw::set_top {channel y} {
    variable tops
    dict set tops $channel $y
}

proc draw::track_y {channel net} {
    variable levels
    variable tops
    variable margin
    variable pitch
    set level [dict get $levels $channel $net]
    expr {[dict get $tops $channel] - [dbu [expr {$margin + $level * $pitch}]]}
}

proc draw::draw_tracks {} {
    variable order
    variable track_width
    set half [dbu [expr {$track_width / 2.0}]]
    foreach channel $order {
        dict for {net span} [spans $channel] {
            set y [track_y $channel $net]
            lassign $span low high
            rect m2 $low [expr {$y - $half}] $high [expr {$y + $half}]
        }
    }
}

# Metal1 verticals

proc draw::vertical {net x y1 y2} {
    variable verticals
    lappend verticals [list $net $x [expr {min($y1, $y2)}] [expr {max($y1, $y2)}]]
}

# Stubs of one net closer than a via pitch are joined in metal1 (see
# draw_verticals), and one via serves both, to keep via1 spacing.
proc draw::land_via {net x y} {
    variable landed
    foreach point $landed {
        lassign $point other u v
        if {$other eq $net && $v == $y && abs($u - $x) < [dbu 0.4]} return
    }
    lappend landed [list $net $x $y]
    via1 $x $y
}

# Stub from a terminal to its track
proc draw::stub {channel net x y} {
    set track [track_y $channel $net]
    set reach [dbu 0.18]
    if {$track < $y} {
        vertical $net $x [expr {$track - $reach}] $y
    } else {
        vertical $net $x $y [expr {$track + $reach}]
    }
    land_via $net $x $track
}

# Pin column down to its pad
proc draw::column {channel net x y} {
    variable pad_height
    set track [track_y $channel $net]
    set reach [dbu 0.18]
    set middle [expr {$y - [dbu [expr {$pad_height / 2.0}]]}]
    vertical $net $x [expr {$middle - $reach}] [expr {$track + $reach}]
    land_via $net $x $track
    via1 $x $middle
    pad $net $x $y
}

# Metal1 link between two channels
proc draw::link {net x upper lower} {
    set top [track_y $upper $net]
    set bottom [track_y $lower $net]
    set reach [dbu 0.18]
    vertical $net $x [expr {$bottom - $reach}] [expr {$top + $reach}]
    land_via $net $x $top
    land_via $net $x $bottom
}

# Verticals of one net that land too close together are joined, and verticals
# of two nets that would touch stop the run, because the schematic would not match.
proc draw::draw_verticals {} {
    variable verticals
    variable stub_width
    set near [dbu [expr {$stub_width + 0.14}]]
    set space [dbu 0.14]
    set half [dbu [expr {$stub_width / 2.0}]]
    set count [llength $verticals]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $verticals $i] net x y1 y2
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $verticals $j] other u v1 v2
            if {abs($x - $u) >= $near} continue
            set low [expr {max($y1, $v1)}]
            set high [expr {min($y2, $v2)}]
            if {$high < $low - $space} continue
            if {$net ne $other} {
                error "metal1 of $net and $other clash near x = [format %.2f [um $x]], y = [format %.2f [um $low]]"
            }
            rect m1 [expr {min($x, $u) - $half}] [expr {min($low, $high)}] \
                [expr {max($x, $u) + $half}] [expr {max($low, $high)}]
        }
        rect m1 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
    }
}

# Metal3 jumpers between channels, and on to pin pads at the bottom edge (pin
# 1) or the top edge (pin "top"). They are spread first, because their vias
# widen the tracks they land on.

proc draw::jumper {net x channels {pin 0}} {
    variable requests
    lappend requests [list $net $x $channels $pin]
}

# A jumper for every net that reaches two channels or is a pin, nets of the list first first,
# each at the mean x of its terminals within low and high
proc draw::spread_jumpers {reached channels_of first pins low high} {
    set spread [dict create]
    foreach net [concat $first [lsort [dict keys $channels_of]]] {
        if {[dict exists $spread $net] || ![dict exists $channels_of $net]} continue
        set used [dict keys [dict get $channels_of $net]]
        set pin [expr {$net in $pins}]
        if {!$pin && [llength $used] < 2} continue
        set xs [dict get $reached $net]
        set preferred [expr {round([tcl::mathop::+ {*}$xs] / double([llength $xs]))}]
        jumper $net [expr {max($low, min($high, $preferred))}] $used $pin
        dict set spread $net 1
    }
    resolve_jumpers $low $high
}

proc draw::resolve_jumpers {low high} {
    variable requests
    variable jumpers
    variable order
    variable reaches
    variable jumper_pitch
    set pitch [dbu $jumper_pitch]
    set clear [dbu 0.4]
    set step [dbu 0.05]
    set result {}
    foreach request $requests {
        lassign $request net preferred channels pin
        set indices {}
        foreach channel $channels {lappend indices [lsearch -exact $order $channel]}
        set first [expr {$pin eq "top" ? -1 : [tcl::mathfunc::min {*}$indices]}]
        set last [expr {$pin eq "1" ? [llength $order] : [tcl::mathfunc::max {*}$indices]}]
        set found ""
        for {set offset 0} {$offset <= $high - $low} {incr offset $step} {
            foreach x [list [expr {$preferred - $offset}] [expr {$preferred + $offset}]] {
                if {$found ne "" || $x < $low || $x > $high} continue
                set good 1
                foreach placed $jumpers {
                    lassign $placed - u a b
                    if {$a <= $last && $first <= $b && abs($u - $x) < $pitch} {set good 0}
                }
                foreach channel $channels {
                    foreach one [dict get $reaches $channel] {
                        lassign $one other u
                        if {$other eq $net && abs($u - $x) < $clear} {set good 0}
                    }
                }
                if {$good} {set found $x}
            }
            if {$found ne ""} break
        }
        if {$found eq ""} {
            error "no room for the metal3 jumper of $net"
        }
        lappend jumpers [list $net $found $first $last $channels $pin]
        foreach channel $channels {
            land $channel $net $found
        }
        lappend result $found
    }
    set requests {}
    return $result
}

proc draw::draw_jumpers {bottom {top ""}} {
    variable jumpers
    variable pad_height
    set half [dbu 0.15]
    foreach jumper $jumpers {
        lassign $jumper net x - - channels pin
        set ys {}
        foreach channel $channels {
            set y [track_y $channel $net]
            via2 $x $y
            lappend ys $y
        }
        if {$pin eq "top"} {
            lappend ys $top
            pad $net $x $top m3
        } elseif {$pin} {
            set y [expr {$bottom + [dbu [expr {$pad_height / 2.0}]]}]
            via2 $x $y
            lappend ys $y
            pad $net $x [expr {$bottom + [dbu $pad_height]}]
        }
        rect m3 [expr {$x - $half}] [tcl::mathfunc::min {*}$ys] [expr {$x + $half}] [tcl::mathfunc::max {*}$ys]
    }
}

# Pin pad, centred on x, top at y
proc draw::pad {net x y {layer m2}} {
    variable pads
    variable pad_width
    variable pad_height
    set half [dbu [expr {$pad_width / 2.0}]]
    set r [list [expr {$x - $half}] [expr {$y - [dbu $pad_height]}] [expr {$x + $half}] $y]
    rect $layer {*}$r
    dict set pads $net [list [string map {m metal} $layer] {*}$r]
}

# Ports in schematic order
proc draw::ports {list places} {
    set index 0
    foreach {net direction use} $list {
        incr index
        if {![dict exists $places $net]} {
            error "port $net has no pin"
        }
        lassign [dict get $places $net] layer x1 y1 x2 y2
        box values $x1 $y1 $x2 $y2
        label $net c $layer
        port make $index
        port class $direction
        port use $use
    }
}

# The whole cell mirrored sideways, for a mirror copy
proc draw::mirror {} {
    select top cell
    select area
    sideways
    select clear
}

proc draw::finish {cell} {
    variable grid
    save $cell
    if {![file isfile $cell.mag]} {
        error "magic did not save $cell"
    }
    gds write ../gds/$cell.gds
    cd ../..
    select top cell
    lassign [box values] x1 y1 x2 y2
    set width [expr {($x2 - $x1) * $grid}]
    set height [expr {($y2 - $y1) * $grid}]
    puts [format "%s: %.2f x %.2f um, %.0f um2" $cell $width $height [expr {$width * $height}]]
}

# Parameter file from the command line or TAPCAL_PARAMS
proc draw::run {script build} {
    global argv env
    set index [lsearch -exact $argv $script]
    if {$index >= 0 && $index + 1 < [llength $argv]} {
        set params [lindex $argv [expr {$index + 1}]]
    } elseif {[info exists env(TAPCAL_PARAMS)]} {
        set params $env(TAPCAL_PARAMS)
    } else {
        puts stderr "[file rootname [file tail $script]]: no parameter file given"
        exit 1
    }
    if {[catch {uplevel #0 [list $build $params]} message]} {
        puts stderr "[file rootname [file tail $script]]: $message"
        exit 1
    }
    quit -noprompt
}

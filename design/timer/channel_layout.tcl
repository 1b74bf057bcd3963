# Run from the project root: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc design/timer/channel_layout.tcl build/layout/CELL.tcl

namespace eval channel {
    variable grid
    variable stubs {}
    variable vias {}

    # Floorplan sizes in um
    variable pitch 0.6
    variable track_width 0.3
    variable stub_width 0.26
    variable channel_margin 0.9
    variable well_gap 0.6

    # Device table: kind, width and length keys, row, nets on the left and right contact, gate net
    variable devices {
        p1a pfet src_w   src_l   source vdd      src1     vbp
        p1b pfet src_w   src_l   source src1     src2     vbp
        p1c pfet src_w   src_l   source src2     src3     vbp
        n7  nfet inv_nw  inv_l   small  vss      sample_b sample
        n6  nfet inv_nw  inv_l   small  run_b    vss      run
        n2  nfet sense_nw sense_l small vsense   vout     sample
        n1  nfet dis_w   dis_l   small  vout     vss      rst
        p7  pfet inv_pw  inv_l   small  vdd      sample_b sample
        p6  pfet inv_pw  inv_l   small  run_b    vdd      run
        p5  pfet sense_pw sense_l small vsense   vout     sample_b
        p3  pfet steer_w steer_l small  vout     casc     run_b
        p4  pfet steer_w steer_l small  casc     vdump    run
        p2  pfet casc_w  casc_l  small  casc     src3     vbc
    }

    # Tracks from the top of each channel downwards
    variable middle_tracks {vdd src3 vout casc vss vdump vsense run_b sample_b}
    variable bottom_tracks {run sample rst vbc run_b sample_b}

    # Ports in schematic order: name, class, use
    variable ports {
        vdd    bidirectional power
        vss    bidirectional ground
        vbp    input  analog
        vbc    input  analog
        rst    input  signal
        run    input  signal
        sample input  signal
        vout   output analog
        vsense output analog
        vdump  bidirectional analog
    }
}

proc channel::dbu {value} {
    variable grid
    expr {int(round($value / $grid))}
}

proc channel::rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values $x1 $y1 $x2 $y2
    paint $layer
}

proc channel::patch {layer x y half_width half_height} {
    rect $layer [expr {$x - [dbu $half_width]}] [expr {$y - [dbu $half_height]}] \
        [expr {$x + [dbu $half_width]}] [expr {$y + [dbu $half_height]}]
}

# Vias

proc channel::via1 {x y} {
    patch via1 $x $y 0.13 0.13
    patch m1 $x $y 0.13 0.18
    patch m2 $x $y 0.18 0.13
}

proc channel::via2 {x y} {
    patch via2 $x $y 0.14 0.14
    patch m2 $x $y 0.19 0.14
    patch m3 $x $y 0.19 0.165
}

proc channel::via3 {x y} {
    patch via3 $x $y 0.16 0.16
    patch m4 $x $y 0.165 0.165
    patch m3 $x $y 0.21 0.16
}

proc channel::mcon {x y} {
    patch mcon $x $y 0.085 0.085
}

# Device cells

proc channel::bounds {rects} {
    set x1 Inf; set y1 Inf; set x2 -Inf; set y2 -Inf
    foreach r $rects {
        lassign $r a b c d
        set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
    }
    list $x1 $y1 $x2 $y2
}

proc channel::centre {box} {
    lassign $box x1 y1 x2 y2
    list [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]
}

# The generators return no geometry, so the saved .mag is read back to find
# the gate, the two diffusion contacts, the poly contacts and the guard ring.
proc channel::read_shape {path} {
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
    set all {}
    dict for {name rects} $layers {
        if {$name ni {checkpaint labels properties}} {lappend all {*}$rects}
    }
    set shape [dict create extent [bounds $all] ring $ring]
    foreach kind {pmos nmos} {
        if {[dict exists $layers $kind]} {dict set shape gate [bounds [dict get $layers $kind]]}
    }
    if {[dict exists $layers mimcap]} {
        dict set shape plate [bounds [dict get $layers mimcapcontact]]
        dict set shape bottom_contact [bounds [dict get $layers via3]]
        return $shape
    }

    lassign [centre [dict get $shape gate]] gx gy
    set left {}; set right {}; set above {}; set below {}
    foreach kind {pdiffc ndiffc} {
        if {![dict exists $layers $kind]} continue
        foreach r [dict get $layers $kind] {
            lassign [centre $r] cx cy
            if {$cx < $gx} {lappend left $r} else {lappend right $r}
        }
    }
    foreach r [dict get $layers polycont] {
        lassign [centre $r] cx cy
        if {$cy > $gy} {lappend above $r} else {lappend below $r}
    }
    dict set shape left [bounds $left]
    dict set shape right [bounds $right]
    if {[llength $above]} {dict set shape gate_contact [bounds $above]}
    if {[llength $below]} {dict set shape gate_contact [bounds $below]}
    return $shape
}

proc channel::draw_device {name kind parameters} {
    load $name
    select top cell
    erase *
    box values 0 0 0 0
    set defaults [sky130::sky130_fd_pr__${kind}_defaults]
    sky130::sky130_fd_pr__${kind}_draw [dict merge $defaults $parameters]
    save $name
    return [read_shape $name.mag]
}

proc channel::place {name shape x y} {
    getcell $name child 0 0 parent $x $y
    set moved [dict create]
    dict for {key value} $shape {
        lassign $value x1 y1 x2 y2
        dict set moved $key [list [expr {$x1 + $x}] [expr {$y1 + $y}] [expr {$x2 + $x}] [expr {$y2 + $y}]]
    }
    return $moved
}

# Routing

proc channel::stub {net x from to} {
    variable stubs
    lappend stubs [list $net $x $from $to]
}

proc channel::stub_span {stub} {
    lassign $stub net x from to
    set reach [dbu 0.18]
    if {$to < $from} {
        list [expr {$to - $reach}] $from
    } else {
        list $from [expr {$to + $reach}]
    }
}

# Stubs of one net that land too close together are joined, and stubs of two
# nets that would touch stop the run, because the schematic would not match.
proc channel::check_stubs {} {
    variable stubs
    variable stub_width
    set reach [dbu [expr {$stub_width + 0.14}]]
    set count [llength $stubs]
    for {set i 0} {$i < $count} {incr i} {
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            set one [lindex $stubs $i]
            set two [lindex $stubs $j]
            if {abs([lindex $one 1] - [lindex $two 1]) >= $reach} continue
            lassign [stub_span $one] a1 a2
            lassign [stub_span $two] b1 b2
            set low [expr {max($a1, $b1)}]
            set high [expr {min($a2, $b2)}]
            if {$high < $low - [dbu 0.14]} continue
            if {[lindex $one 0] ne [lindex $two 0]} {
                error "stubs of [lindex $one 0] and [lindex $two 0] clash near x = [lindex $one 1]"
            }
            set half [dbu [expr {$stub_width / 2.0}]]
            set left [expr {min([lindex $one 1], [lindex $two 1]) - $half}]
            set right [expr {max([lindex $one 1], [lindex $two 1]) + $half}]
            rect m1 $left [expr {min($low, $high)}] $right [expr {max($low, $high)}]
        }
    }
}

proc channel::draw_stubs {} {
    variable stubs
    variable stub_width
    variable vias
    set half [dbu [expr {$stub_width / 2.0}]]
    foreach stub $stubs {
        lassign $stub net x from to
        lassign [stub_span $stub] y1 y2
        rect m1 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
        via1 $x $to
        lappend vias [list $net $to $x]
    }
}

proc channel::draw_tracks {} {
    variable vias
    variable track_width
    set half [dbu [expr {$track_width / 2.0}]]
    set overhang [dbu 0.3]
    set spans [dict create]
    foreach via $vias {
        lassign $via net y x
        set key [list $net $y]
        if {[dict exists $spans $key]} {
            lassign [dict get $spans $key] low high
            dict set spans $key [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
        } else {
            dict set spans $key [list $x $x]
        }
    }
    dict for {key span} $spans {
        lassign $key net y
        lassign $span low high
        rect m2 [expr {$low - $overhang}] [expr {$y - $half}] [expr {$high + $overhang}] [expr {$y + $half}]
    }
    return $spans
}

# Main

proc channel::build {params} {
    variable grid
    variable devices
    variable middle_tracks
    variable bottom_tracks
    variable ports
    variable pitch
    variable channel_margin
    variable well_gap
    variable vias
    variable stub_width

    source $params
    foreach name {cell mirror size} {
        if {![info exists $name]} {error "$params does not set $name"}
    }
    set grid [cif scale out]

    # Round sizes to 10 nm, because every device is drawn about its centre and
    # a half size must land on the 5 nm grid. LVS allows 1%, we allow half that.
    foreach key [array names size] {
        set value $size($key)
        set drawn [expr {round($value * 100.0) / 100.0}]
        if {abs($drawn - $value) > 0.005 * $value} {
            error "size $key = $value is too small to round to 10 nm"
        }
        if {$drawn != $value} {
            puts "channel_layout: $key drawn as $drawn instead of $value"
            set size($key) $drawn
        }
    }

    # Magic names a cell after the whole path it is saved to, so we work inside
    # build/mag and clear this cell's files first, which load would read back.
    file mkdir build/mag build/gds
    cd build/mag
    file delete {*}[glob -nocomplain $cell.mag ${cell}_*.mag]
    units internal
    snap internal

    # Device cells. Small devices set their ring 0.35 um out from the core, just
    # over the kit's own 0.345 um, so that a ring can be stretched by an exact amount.
    set ring_reach 0.35
    set shapes [dict create]
    set heights [dict create]
    set tallest [dict create]
    set parameters_of [dict create]
    foreach {name kind width length row left right gate} $devices {
        set parameters [dict create w $size($width) l $size($length) nf 1 m 1 guard 1]
        if {$row eq "source"} {
            dict set parameters topc 1
            dict set parameters botc 0
        } else {
            dict set parameters topc 0
            dict set parameters botc 1
            dict set parameters set_y_to_guard $ring_reach
        }
        dict set parameters_of $name $parameters
        set shape [draw_device ${cell}_$name ${kind}_01v8 $parameters]
        dict set shapes $name $shape
        lassign [dict get $shape ring] - y1 - y2
        dict set heights $name [expr {$y2 - $y1}]
        if {$row eq "small" && (![dict exists $tallest $kind] || [dict get $tallest $kind] < $y2 - $y1)} {
            dict set tallest $kind [expr {$y2 - $y1}]
        }
    }

    # Small devices of one kind get guard rings of one height, so that
    # neighbours share whole ring sides. Where a shorter ring meets a taller
    # one in a T, the two rows of tap contacts end too close (licon.2).
    foreach {name kind width length row left right gate} $devices {
        if {$row ne "small"} continue
        set extra [expr {[dict get $tallest $kind] - [dict get $heights $name]}]
        if {$extra == 0} continue
        set parameters [dict get $parameters_of $name]
        dict set parameters set_y_to_guard [expr {$ring_reach + $extra * $grid / 2.0}]
        dict set shapes $name [draw_device ${cell}_$name ${kind}_01v8 $parameters]
    }

    set capacitor [draw_device ${cell}_c1 cap_mim_m3_1 \
        [dict create w $size(c_side) l $size(c_side) nx 1 ny 1]]

    load $cell
    set tile [dbu $pitch]
    set margin [dbu $channel_margin]

    # Bottom channel
    set bottom_y [dict create]
    set y [dbu 0.45]
    foreach net [lreverse $bottom_tracks] {
        dict set bottom_y $net $y
        incr y $tile
    }
    set row_bottom [expr {$y - $tile + $margin}]

    # Small devices, NMOS group then PMOS group, sharing guard ring sides
    set placed [dict create]
    set x 0
    set previous ""
    foreach {name kind width length row left right gate} $devices {
        if {$row ne "small"} continue
        set shape [dict get $shapes $name]
        lassign [dict get $shape ring] rx1 ry1 rx2 ry2
        if {$previous ne "" && $previous ne $kind} {
            # Half a tap ring on one side, the n-well overhang on the other
            set x [expr {$x + [dbu [expr {0.085 + 0.265 + $well_gap}]]}]
        }
        dict set placed $name [place ${cell}_$name $shape [expr {$x - $rx1}] [expr {$row_bottom - $ry1}]]
        set x [expr {$x + $rx2 - $rx1}]
        set previous $kind
    }
    set small_right $x
    set small_top -Inf
    dict for {name shape} $placed {
        set small_top [expr {max($small_top, [lindex [dict get $shape ring] 3])}]
    }

    # Middle channel
    set middle_y [dict create]
    set y [expr {$small_top + $margin}]
    foreach net [lreverse $middle_tracks] {
        dict set middle_y $net $y
        incr y $tile
    }
    set source_bottom [expr {$y - $tile + $margin}]

    # Current source stack, right-aligned with the small devices
    set width 0
    foreach name {p1a p1b p1c} {
        lassign [dict get $shapes $name ring] rx1 ry1 rx2 ry2
        incr width [expr {$rx2 - $rx1}]
    }
    set x [expr {$small_right - $width}]
    foreach name {p1a p1b p1c} {
        set shape [dict get $shapes $name]
        lassign [dict get $shape ring] rx1 ry1 rx2 ry2
        dict set placed $name [place ${cell}_$name $shape [expr {$x - $rx1}] [expr {$source_bottom - $ry1}]]
        set x [expr {$x + $rx2 - $rx1}]
    }

    # Capacitor over the stack, flush with its lower right corner
    lassign [dict get $placed p1c extent] - source_low source_right -
    lassign [dict get $capacitor extent] cx1 cy1 cx2 cy2
    set capacitor [place ${cell}_c1 $capacitor [expr {$source_right - $cx2}] [expr {$source_low - $cy1}]]

    # Stubs from the small devices
    foreach {name kind width length row left right gate} $devices {
        if {$row ne "small"} continue
        set shape [dict get $placed $name]
        set ring_top [lindex [dict get $shape ring] 3]
        foreach side {left right} {
            set net [set $side]
            lassign [centre [dict get $shape $side]] cx cy
            stub $net $cx $cy [dict get $middle_y $net]
            if {($kind eq "pfet" && $net eq "vdd") || ($kind eq "nfet" && $net eq "vss")} {
                mcon $cx $ring_top
            }
        }
        lassign [centre [dict get $shape gate_contact]] cx cy
        stub $gate $cx $cy [dict get $bottom_y $gate]
    }

    # Current source stack: series links, well tie, gate line
    set half [dbu 0.25]
    foreach {one two} {p1a p1b p1b p1c} {
        lassign [centre [dict get $placed $one right]] x1 y1
        lassign [centre [dict get $placed $two left]] x2 y2
        rect m1 $x1 [expr {$y1 - $half}] $x2 [expr {$y1 + $half}]
    }
    lassign [centre [dict get $placed p1a left]] x y
    stub vdd $x $y [dict get $middle_y vdd]
    mcon $x [lindex [dict get $placed p1a ring] 1]
    lassign [centre [dict get $placed p1c right]] x y
    stub src3 $x $y [dict get $middle_y src3]

    lassign [centre [dict get $placed p1a gate_contact]] x1 gate_y
    lassign [centre [dict get $placed p1c gate_contact]] x2 -
    set gate_left [expr {[lindex [dict get $placed p1a extent] 0] - [dbu 0.6]}]
    set half [dbu 0.13]
    rect m1 $gate_left [expr {$gate_y - $half}] $x2 [expr {$gate_y + $half}]
    set vbp_pad [list $gate_left [expr {$gate_y - $half}] [expr {$gate_left + [dbu 0.6]}] [expr {$gate_y + $half}]]

    check_stubs
    draw_stubs

    # Inverter outputs drop to the gate channel on metal3
    foreach {net gate_device} {run_b p3 sample_b p5} {
        lassign [centre [dict get $placed $gate_device gate_contact]] x -
        set top [dict get $middle_y $net]
        set bottom [dict get $bottom_y $net]
        via2 $x $top
        via2 $x $bottom
        patch m3 $x $top 0.2 0.2
        patch m3 $x $bottom 0.2 0.2
        rect m3 [expr {$x - [dbu 0.2]}] $bottom [expr {$x + [dbu 0.2]}] $top
        lappend vias [list $net $top $x] [list $net $bottom $x]
    }

    # Capacitor plates down to their tracks on metal4
    lassign [dict get $capacitor plate] px1 py1 px2 py2
    set targets {}
    foreach {name kind width length row left right gate} $devices {
        foreach side {left right} {
            if {[set $side] eq "vout"} {
                lappend targets [lindex [centre [dict get $placed $name $side]] 0]
            }
        }
    }
    set x [expr {round([tcl::mathop::+ {*}$targets] / double([llength $targets]))}]
    set x [expr {max($px1 + [dbu 0.6], min($px2 - [dbu 0.6], $x))}]
    set vout_y [dict get $middle_y vout]
    rect m4 [expr {$x - [dbu 0.3]}] [expr {$vout_y - [dbu 0.3]}] [expr {$x + [dbu 0.3]}] [expr {$py1 + [dbu 0.6]}]
    patch m3 $x $vout_y 0.3 0.3
    via3 $x $vout_y
    via2 $x $vout_y
    lappend vias [list vout $vout_y $x]

    lassign [dict get $capacitor bottom_contact] bx1 by1 bx2 by2
    set x [expr {($bx1 + $bx2) / 2}]
    set vss_y [dict get $middle_y vss]
    rect m4 [expr {$bx1 - [dbu 0.08]}] [expr {$vss_y - [dbu 0.3]}] [expr {$bx2 + [dbu 0.08]}] [expr {$by1 + [dbu 0.6]}]
    patch m3 $x $vss_y 0.3 0.3
    via3 $x $vss_y
    via2 $x $vss_y
    lappend vias [list vss $vss_y $x]

    set spans [draw_tracks]

    # Ports
    set index 0
    foreach {net direction use} $ports {
        incr index
        if {$net eq "vbp"} {
            box values {*}$vbp_pad
            set layer metal1
        } else {
            if {[dict exists $middle_y $net]} {
                set y [dict get $middle_y $net]
            } else {
                set y [dict get $bottom_y $net]
            }
            lassign [dict get $spans [list $net $y]] low high
            set half [dbu 0.15]
            box values [expr {$low - [dbu 0.3]}] [expr {$y - $half}] $low [expr {$y + $half}]
            set layer metal2
        }
        label $net c $layer
        port make $index
        port class $direction
        port use $use
    }

    # Mirror copy
    select top cell
    if {$mirror} {
        select area
        sideways
        select clear
    }

    save $cell
    gds write ../gds/$cell.gds
    cd ../..
    select top cell
    lassign [box values] x1 y1 x2 y2
    set width [expr {($x2 - $x1) * $grid}]
    set height [expr {($y2 - $y1) * $grid}]
    puts [format "%s: %.2f x %.2f um, %.0f um2" $cell $width $height [expr {$width * $height}]]
}

# Parameters come as the argument after this script, or through TAPCAL_PARAMS.
set channel_script [lsearch -exact $argv [info script]]
if {$channel_script >= 0 && $channel_script + 1 < [llength $argv]} {
    set channel_params [lindex $argv [expr {$channel_script + 1}]]
} elseif {[info exists env(TAPCAL_PARAMS)]} {
    set channel_params $env(TAPCAL_PARAMS)
} else {
    puts stderr "channel_layout: no parameter file given"
    exit 1
}
if {[catch {channel::build $channel_params} message]} {
    puts stderr "channel_layout: $message"
    exit 1
}
quit -noprompt

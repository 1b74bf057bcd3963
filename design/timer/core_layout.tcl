# Layout of core, with the ramps mirrored about the source

source [file join [file dirname [info script]] draw.tcl]

namespace eval core {
    variable ports {
        vdd    bidirectional power
        vss    bidirectional ground
        vbp    input  analog
        vbt    input  analog
        vbc    input  analog
        run_m  input  signal
        run_s  input  signal
        rst_m  input  signal
        rst_s  input  signal
        sample input  signal
        vout_m output analog
        vout_s output analog
        vsense output analog
        vdump  bidirectional analog
    }

    # Core names of cell pins (the slave's sense switch is held open)
    variable renames {
        ramp_m {rst rst_m vout vout_m}
        source {}
        ramp_s {rst rst_s sample vss vout vout_s}
    }

    # Shared nets on metal1 tracks below the cells, and the cell whose pin carries on to the port
    variable shared {vdd source vss source vsense ramp_m}

    variable gap 1.4
    variable first_track 0.6
    variable track_pitch 0.6
    variable port_depth 0.8
}

# Bounding box and pins of a saved cell
proc core::read_cell {name} {
    load $name
    select top cell
    set bbox [box values]
    set handle [open $name.mag]
    set text [read $handle]
    close $handle
    set pins [dict create]
    foreach line [split $text \n] {
        if {[regexp {^rlabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)$} $line -> layer x1 y1 x2 y2 net]} {
            dict set pins $net [list $layer $x1 $y1 $x2 $y2]
        }
    }
    list $bbox $pins
}

proc core::build {params} {
    variable ports
    variable renames
    variable shared
    variable gap
    variable first_track
    variable track_pitch
    variable port_depth

    draw::begin $params {cell}

    set cells [dict create]
    foreach name {ramp_m source ramp_s} {
        if {![file isfile $name.mag]} {error "$name is not drawn yet"}
        dict set cells $name [read_cell $name]
    }

    # Source on x = 0, ramps either side
    set space [draw::dbu $gap]
    lassign [lindex [dict get $cells source] 0] sx1 sy1 sx2 sy2
    if {$sx1 != -$sx2} {error "source is not symmetric about x = 0"}
    set offsets [dict create source [list 0 [expr {-$sy1}]]]
    lassign [lindex [dict get $cells ramp_m] 0] x1 y1 x2 y2
    dict set offsets ramp_m [list [expr {$sx1 - $space - $x2}] [expr {-$y1}]]
    lassign [lindex [dict get $cells ramp_s] 0] x1 y1 x2 y2
    dict set offsets ramp_s [list [expr {$sx2 + $space - $x1}] [expr {-$y1}]]

    load $cell
    set pins {}
    set summit 0
    dict for {name entry} $cells {
        lassign [dict get $offsets $name] dx dy
        set summit [expr {max($summit, [lindex $entry 0 3] + $dy)}]
    }
    dict for {name entry} $cells {
        lassign [dict get $offsets $name] dx dy
        getcell $name child 0 0 parent $dx $dy
        lassign $entry bbox found
        set bottom [expr {[lindex $bbox 1] + $dy}]
        set top [expr {[lindex $bbox 3] + $dy}]
        dict for {net place} $found {
            lassign $place layer x1 y1 x2 y2
            set moved [list $layer [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
            set renamed [dict get $renames $name]
            set core_net [expr {[dict exists $renamed $net] ? [dict get $renamed $net] : $net}]
            set edge [expr {$y1 + $dy == $bottom ? "bottom" : $y2 + $dy == $top ? "top" : ""}]
            lappend pins [list $name $net $core_net $moved $edge]
        }
    }

    # Ramp outputs across the gaps, on metal4 from the source and metal2 into the ramps
    set places [dict create]
    set half [draw::dbu 0.15]
    foreach {ramp out} {ramp_m vout_m ramp_s vout_s} {
        set from [lindex [lsearch -inline -index 1 [lsearch -all -inline -index 0 $pins source] $out] 3]
        set to [lindex [lsearch -inline -index 1 [lsearch -all -inline -index 0 $pins $ramp] vout] 3]
        lassign $from - fx1 fy1 fx2 fy2
        lassign $to - tx1 ty1 tx2 ty2
        set ys [expr {($fy1 + $fy2) / 2}]
        set yr [expr {($ty1 + $ty2) / 2}]
        if {$ramp eq "ramp_m"} {
            set source_edge $fx1
            set ramp_edge $tx2
        } else {
            set source_edge $fx2
            set ramp_edge $tx1
        }
        set middle [expr {($source_edge + $ramp_edge) / 2}]
        draw::rect m4 $source_edge [expr {$ys - $half}] $middle [expr {$ys + $half}]
        draw::rect m4 [expr {$middle - $half}] [expr {min($ys, $yr) - $half}] [expr {$middle + $half}] [expr {max($ys, $yr) + $half}]
        draw::via3 $middle $yr
        draw::via2 $middle $yr
        draw::patch m3 $middle $yr 0.25 0.25
        draw::rect m2 $middle [expr {$yr - $half}] $ramp_edge [expr {$yr + $half}]
        set left [expr {min($source_edge, $middle)}]
        set right [expr {max($source_edge, $middle)}]
        dict set places $out [list metal4 $left [expr {$ys - $half}] $right [expr {$ys + $half}]]
    }

    # Pins on a top edge rise to the top of the core
    foreach pin $pins {
        lassign $pin name net core_net place edge
        if {$edge ne "top"} continue
        lassign $place layer x1 y1 x2 y2
        set layer [string map {metal m} $layer]
        draw::rect $layer $x1 $y1 $x2 $summit
        dict set places $core_net [list [string map {m metal} $layer] $x1 [expr {$summit - [draw::dbu $draw::pad_height]}] $x2 $summit]
    }

    # Shared tracks and pin drops
    set levels [dict create]
    set y [expr {-[draw::dbu $first_track]}]
    foreach {net owner} $shared {
        dict set levels $net $y
        incr y [expr {-[draw::dbu $track_pitch]}]
    }
    set bottom [expr {$y + [draw::dbu $track_pitch] - [draw::dbu $port_depth]}]
    set spans [dict create]
    set wire [draw::dbu 0.15]
    foreach pin $pins {
        lassign $pin name net core_net place edge
        if {$edge ne "bottom"} continue
        lassign $place layer x1 y1 x2 y2
        set x [expr {($x1 + $x2) / 2}]
        if {[dict exists $levels $core_net]} {
            set track [dict get $levels $core_net]
            draw::via1 $x $track
            dict lappend spans $core_net $x
            if {[dict get $shared $core_net] eq $name && $net eq $core_net} {
                set end $bottom
            } else {
                set end [expr {$track - [draw::dbu 0.13]}]
            }
        } else {
            set end $bottom
        }
        draw::rect m2 [expr {$x - $wire}] $end [expr {$x + $wire}] [expr {$y1 + [draw::dbu 0.3]}]
        if {$end == $bottom} {
            dict set places $core_net [list metal2 [expr {$x - $wire}] $bottom [expr {$x + $wire}] \
                [expr {$bottom + [draw::dbu $draw::pad_height]}]]
        }
    }
    dict for {net xs} $spans {
        set track [dict get $levels $net]
        set low [expr {[tcl::mathfunc::min {*}$xs] - [draw::dbu 0.3]}]
        set high [expr {[tcl::mathfunc::max {*}$xs] + [draw::dbu 0.3]}]
        draw::rect m1 $low [expr {$track - $wire}] $high [expr {$track + $wire}]
    }

    draw::ports $ports $places
    draw::finish $cell
}

draw::run [info script] core::build

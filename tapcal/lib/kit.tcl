# The process kit: corners, model cards and MiM constants

namespace eval tapcal::kit {
    variable kits {sky130}
}

proc tapcal::kit::check {name} {
    variable kits
    if {$name ni $kits} {
        tapcal::fail "unknown kit '$name' (this machine has: [join $kits {, }])"
    }
}

proc tapcal::kit::pdk_root {} {
    if {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne ""} {
        return $::env(PDK_ROOT)
    }
    return /opt/pdk
}

proc tapcal::kit::folder {} {
    set folder [file join [pdk_root] sky130A libs.tech combined]
    if {![file isfile [file join $folder sky130.lib.spice]]} {
        tapcal::fail "$folder/sky130.lib.spice: no such file"
    }
    return $folder
}

# The [[corner]] tables of a limits file, as a list of dicts
proc tapcal::kit::corners {file} {
    set text [tapcal::read_file $file]
    set found {}
    set current {}
    set inside 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[string index $line 0] eq "\["} {
            if {$inside} {
                lappend found [finish $file $number $current]
            }
            set inside [expr {$line eq {[[corner]]}}]
            set current {}
            continue
        }
        if {!$inside} {
            continue
        }
        if {![regexp {^([A-Za-z_]+)\s*=\s*(.+?)\s*(#.*)?$} $line -> key value]} {
            tapcal::fail "[tapcal::relative $file]:$number: can't read '$line'"
        }
        if {[regexp {^"([^"]*)"$} $value -> bare]} {
            set value $bare
        } elseif {![tapcal::is_number $value]} {
            tapcal::fail "[tapcal::relative $file]:$number: '$value' is neither a string nor a number"
        }
        dict set current $key $value
    }
    if {$inside} {
        lappend found [finish $file $number $current]
    }
    if {![llength $found]} {
        tapcal::fail "[tapcal::relative $file]: no \[\[corner\]\] table"
    }
    return $found
}

proc tapcal::kit::finish {file number corner} {
    foreach key {name process vdd temp} {
        if {![dict exists $corner $key]} {
            tapcal::fail "[tapcal::relative $file]:$number: a corner has no $key"
        }
    }
    foreach key {res cap} {
        if {![dict exists $corner $key]} {
            dict set corner $key typ
        }
        if {[dict get $corner $key] ni {typ low high}} {
            tapcal::fail "[tapcal::relative $file]:$number: $key is one of typ, low, high"
        }
    }
    if {[dict get $corner process] ni {tt ss ff sf fs}} {
        tapcal::fail "[tapcal::relative $file]:$number: process '[dict get $corner process]' is not a corner of sky130"
    }
    return $corner
}

proc tapcal::kit::ci_corners {} {
    return [corners [tapcal::path signoff timer.limits.toml]]
}

proc tapcal::kit::corner {name} {
    foreach corner [ci_corners] {
        if {[dict get $corner name] eq $name} {
            return $corner
        }
    }
    tapcal::fail "no corner named '$name'"
}

# Cards of one section of the combined library, with whole paths
proc tapcal::kit::section {file name} {
    set text [tapcal::read_file $file]
    if {![regexp -line -indices "^\\.lib $name\\s*\$" $text start]} {
        tapcal::fail "$file: no section $name"
    }
    set rest [string range $text [lindex $start 1]+1 end]
    regexp -line -indices {^\.endl} $rest stop
    set lines {}
    foreach line [split [string range $rest 0 [lindex $stop 0]-1] \n] {
        set words [string map {\" "" ' ""} [split [string trim $line]]]
        switch -- [lindex $words 0] {
            .lib {
                lappend lines {*}[section [file join [file dirname $file] [lindex $words 1]] [lindex $words 2]]
            }
            .include {
                lappend lines ".include [file join [file dirname $file] [lindex $words 1]]"
            }
            default {
                if {[string index $line 0] eq "."} {
                    lappend lines $line
                }
            }
        }
    }
    return $lines
}

# The kit pairs its passive corners with typical transistors only, so they are swapped in
# here. The resistor and the capacitor parameters move on their own. The legacy discrete
# files exist only for both passives off typical, so a mixed corner keeps the typical ones,
# which hold no device that we use.
proc tapcal::kit::models {corner {mismatch 0}} {
    set name [dict get $corner process]
    if {$mismatch} {
        append name _mm
    }
    set lines [section [file join [folder] sky130.lib.spice] $name]
    set res [dict get $corner res]
    set cap [dict get $corner cap]
    set map {}
    if {$res ne "typ"} {
        lappend map parameters_res_nom parameters_res_$res
    }
    if {$cap ne "typ"} {
        lappend map parameters_cap_nom parameters_cap_$cap
    }
    if {$res ne "typ" && $cap ne "typ"} {
        lappend map res_typical__cap_typical res_${res}__cap_$cap
    }
    return [string map $map $lines]
}

proc tapcal::kit::header {corner {seed {}}} {
    set lines [models $corner [expr {$seed ne ""}]]
    lappend lines ".option seed=[expr {$seed eq {} ? 1 : $seed}]"
    lappend lines ".temp [dict get $corner temp]"
    lappend lines ".param vdd=[dict get $corner vdd]"
    return [join $lines \n]
}

# MiM area capacitance (F/um2) and edge growth (um) of a cap corner
proc tapcal::kit::mim {{cap nom}} {
    if {$cap eq "typ"} {
        set cap nom
    }
    set file [file join [folder] continuous parameters_cap_$cap.spice]
    set text [tapcal::read_file $file]
    foreach {key name} {area sw_cap_mim_ca edge sw_cap_mim_dw} {
        if {![regexp "\\.param $name = \\{(\[^\}\]+)\\}" $text -> formula]} {
            tapcal::fail "$file: no $name"
        }
        set formula [string map {corner_factor 1.0} $formula]
        if {[catch {expr $formula} value]} {
            tapcal::fail "$file: can't evaluate $name = $formula"
        }
        dict set result $key $value
    }
    dict set result edge [expr {[dict get $result edge] * 1e6}]
    return $result
}

# Side of a square cap_mim_m3_1 for a capacitance, and the capacitance of a side
proc tapcal::kit::mim_side {capacitance {cap nom}} {
    set constants [mim $cap]
    set side [expr {sqrt($capacitance / [dict get $constants area]) - [dict get $constants edge]}]
    return [tapcal::on_grid $side]
}

proc tapcal::kit::mim_capacitance {side {cap nom}} {
    set constants [mim $cap]
    set edge [expr {$side + [dict get $constants edge]}]
    return [expr {[dict get $constants area] * $edge * $edge}]
}

# Matching constants of the kit's mismatch models: one sigma of the MiM capacitance times
# the square root of its area (um), and of the threshold voltage times the square root of
# the gate area (V um)
proc tapcal::kit::matching {} {
    set file [file join [folder] continuous models_global.spice]
    set text [tapcal::read_file $file]
    foreach {key name} {cap sw_mm_cmim pfet sw_mm_vth0_sky130_fd_pr__pfet_01v8 nfet sw_mm_vth0_sky130_fd_pr__nfet_01v8} {
        if {![regexp -line "^\\+\\s*$name\\s*=\\s*(\\S+)" $text -> value] || ![tapcal::is_number $value]} {
            tapcal::fail "$file: no $name"
        }
        dict set result $key $value
    }
    return $result
}

# One sigma of a device's threshold (V) in the kit's mismatch model. The NMOS model scales its
# whole delvto, mismatch included, by three factors of width and length, which is 4.1 at
# 0.42/0.15 um. The PMOS model adds its mismatch outside those factors.
proc tapcal::kit::vth_sigma {type width length} {
    set file [file join [folder] continuous models_fet.spice]
    set where [string map [list [pdk_root]/ {}] $file]
    set model sky130_fd_pr__${type}_01v8
    set text [tapcal::read_file $file]
    set start [string first ".subckt  $model " $text]
    set end [string first ".ends $model\n" $text]
    if {$start < 0 || $end < $start} {
        tapcal::fail "$where: no subckt $model"
    }
    if {![regexp -line {^\+\s*delvto\s*=\s*\{(.*)\}\s*$} [string range $text $start $end] -> formula]} {
        tapcal::fail "$where: no delvto in $model"
    }
    set formula [string map {" " ""} $formula]
    set added "+sw_mm_vth0_$model*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)"
    set factor 1.0
    if {[regexp {^swx_vth\*((?:\([-+*/0-9.()wl]+\))+)$} $formula -> scaling]} {
        set factor [expr [string map [list w "($width)" l "($length)"] $scaling]]
    } elseif {[string range $formula end-[expr {[string length $added] - 1}] end] ne $added} {
        tapcal::fail "$where: the mismatch of $model is neither scaled as a whole nor added last"
    }
    return [expr {[dict get [matching] $type] / sqrt($width * $length) * $factor}]
}

# res_xhigh_po of 0.35 um: the kit's sheet resistance at a corner, and the resistance of a
# length, with the width that the model takes for the body (current crowding below 0.69 um)
# and its two heads
namespace eval tapcal::kit {
    variable xhigh_width 0.35
    variable xhigh_trim 0.0592
}

proc tapcal::kit::xhigh_sheet {corner {file {}}} {
    set res [dict get $corner res]
    if {$res eq "typ"} {
        set res nom
    }
    if {$file eq ""} {
        set file [file join [folder] continuous parameters_res_$res.spice]
    }
    if {![regexp {sw_sky130_fd_pr__res_xhigh_po_rs = \{([-0-9.e+]+)\+corner_factor\*([-0-9.e+]+)\}} \
            [tapcal::read_file $file] -> base shift]} {
        tapcal::fail "[tapcal::relative $file]: no sheet resistance of res_xhigh_po"
    }
    return [expr {$base + $shift}]
}

proc tapcal::kit::xhigh_body_width {} {
    variable xhigh_width
    return [expr {$xhigh_width - 0.056 - 0.0672 * (0.69 - $xhigh_width)}]
}

proc tapcal::kit::xhigh_resistance {corner length} {
    variable xhigh_trim
    set width [xhigh_body_width]
    return [expr {[xhigh_sheet $corner] * ($length - $xhigh_trim) / $width + 2 * 188.2 / ($width + 1.41)}]
}

proc tapcal::kit::xhigh_length {corner resistance} {
    variable xhigh_trim
    set width [xhigh_body_width]
    return [expr {($resistance - 2 * 188.2 / ($width + 1.41)) * $width / [xhigh_sheet $corner] + $xhigh_trim}]
}

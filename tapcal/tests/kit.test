# Kit names, the corner reader and MiM constants

test kit-name-1 {the kit on this machine is accepted} {
    tapcal::kit::check sky130
} {}

test kit-name-2 {a kit that is not on this machine is refused} -body {
    tapcal::kit::check nokit
} -returnCodes error -match glob -result {unknown kit 'nokit'*}

test kit-corners-1 {corners of a good file, with typical passives filled in} {
    set corners [tapcal::kit::corners [file join $cases limits_good.toml]]
    list [llength $corners] [dict get [lindex $corners 0] res] [dict get [lindex $corners 1] cap] [dict get [lindex $corners 1] vdd]
} {2 typ high 1.62}

test kit-corners-2 {a garbled line fails with its line number} -body {
    tapcal::kit::corners [file join $cases limits_garbled.toml]
} -returnCodes error -match glob -result {*limits_garbled.toml:4: can't read 'vdd 1.8'}

test kit-corners-3 {a corner without a temperature fails} -body {
    tapcal::kit::corners [file join $cases limits_no_temp.toml]
} -returnCodes error -match glob -result {*a corner has no temp}

test kit-corners-4 {a missing file fails} -body {
    tapcal::kit::corners [file join $cases no_such.toml]
} -returnCodes error -match glob -result {*no such file}

test kit-models-1 {slow transistors with high passives swap the passive files} {
    set lines [tapcal::kit::models {name x process ss vdd 1.8 temp 125 res high cap high}]
    list [llength [lsearch -all $lines *parameters_cap_high.spice]] [llength [lsearch -all $lines *cap_nom*]] \
        [llength [lsearch -all $lines *res_high__cap_high.spice]]
} {1 0 1}

# 2 fF/um2 and 0.15 um of edge growth at the nominal corner
test kit-mim-1 {side of a 2 pF square against the hand value} {
    tapcal::kit::mim_side 2.0e-12
} [tapcal::on_grid [expr {sqrt(2.0e-12 / 2e-15) - 0.15}]]

test kit-mim-2 {high and low capacitance corners move by +12.2 and -11.5%} {
    set nominal [tapcal::kit::mim_capacitance 31.475]
    list [format %.3f [expr {[tapcal::kit::mim_capacitance 31.475 high] / $nominal}]] \
        [format %.3f [expr {[tapcal::kit::mim_capacitance 31.475 low] / $nominal}]]
} {1.122 0.885}

test kit-models-2 {a corner with typical resistors and high capacitors swaps the capacitor file alone} {
    set lines [tapcal::kit::models {name x process tt vdd 1.8 temp 27 res typ cap high}]
    list [llength [lsearch -all $lines *parameters_cap_high.spice]] [llength [lsearch -all $lines *parameters_cap_nom.spice]] \
        [llength [lsearch -all $lines *parameters_res_nom.spice]] [llength [lsearch -all $lines *res_typical__cap_typical.spice]]
} {1 0 1 1}

test kit-models-3 {a corner with low resistors and typical capacitors swaps the resistor file alone} {
    set lines [tapcal::kit::models {name x process ff vdd 1.8 temp 27 res low cap typ}]
    list [llength [lsearch -all $lines *parameters_res_low.spice]] [llength [lsearch -all $lines *parameters_res_nom.spice]] \
        [llength [lsearch -all $lines *parameters_cap_nom.spice]] [llength [lsearch -all $lines *res_typical__cap_typical.spice]]
} {1 0 1 1}

test kit-folder-1 {an empty PDK_ROOT is refused, naming the library it looked for} -body {
    set saved $env(PDK_ROOT)
    set env(PDK_ROOT) [tapcal::path build tests empty_kit]
    file mkdir $env(PDK_ROOT)
    try {
        tapcal::kit::folder
    } finally {
        set env(PDK_ROOT) $saved
    }
} -returnCodes error -match glob -result {*empty_kit/sky130A/libs.tech/combined/sky130.lib.spice: no such file}

test kit-folder-2 {without PDK_ROOT the kit is read from /opt/pdk} -body {
    set saved $env(PDK_ROOT)
    unset env(PDK_ROOT)
    try {
        tapcal::kit::pdk_root
    } finally {
        set env(PDK_ROOT) $saved
    }
} -result /opt/pdk

test kit-matching-1 {the matching constants are the kit's} {
    tapcal::kit::matching
} {cap 4.700e-03 pfet 5.856e-03 nfet 3.356e-03}

# A kit folder whose global models lack the MiM constant
test kit-matching-2 {a kit without a matching constant fails, naming it} -body {
    set root [tapcal::path build tests kit_matching]
    set folder [file join $root sky130A libs.tech combined]
    file mkdir [file join $folder continuous]
    tapcal::write_file [file join $folder sky130.lib.spice] "* empty\n"
    tapcal::write_file [file join $folder continuous models_global.spice] \
        ".param\n+ sw_mm_vth0_sky130_fd_pr__pfet_01v8 = 5.856e-03\n+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 3.356e-03\n"
    set saved [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : ""}]
    set ::env(PDK_ROOT) $root
    try {
        tapcal::kit::matching
    } finally {
        set ::env(PDK_ROOT) $saved
    }
} -returnCodes error -match glob -result {*models_global.spice: no sw_mm_cmim}

# res_xhigh_po of 0.35 um

test kit-xhigh-1 {the kit's xhigh_po of 0.35 x 70 um against ngspice's 516.1 kohm at tt} {
    set value [tapcal::kit::xhigh_resistance [tapcal::kit::corner tt] 70]
    expr {abs($value / 516.09e3 - 1) < 0.005}
} 1

test kit-xhigh-2 {res high and res low move the sheet by 15% either way} {
    list [tapcal::kit::xhigh_sheet [tapcal::kit::corner ss_hot]] \
        [tapcal::kit::xhigh_sheet [tapcal::kit::corner ff_cold]] \
        [tapcal::kit::xhigh_sheet [tapcal::kit::corner tt]]
} {2300.0 1700.0 2000.0}

test kit-xhigh-3 {a garbled sheet resistance fails} -body {
    tapcal::kit::xhigh_sheet [tapcal::kit::corner tt] [file join $cases res_params_garbled.spice]
} -returnCodes error -match glob -result {*res_params_garbled.spice: no sheet resistance of res_xhigh_po}

test kit-xhigh-4 {the length for a resistance inverts the resistance of a length} {
    set corner [tapcal::kit::corner ss_hot]
    format %.6f [tapcal::kit::xhigh_length $corner [tapcal::kit::xhigh_resistance $corner 83.5]]
} 83.500000

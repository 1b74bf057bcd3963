# gm/ID tables: lookups and limits

test devices-gmid-1 {a lookup returns the gm/ID asked for} {
    set row [tapcal::devices::at_gmid [tapcal::kit::corner tt] pfet 20 7.5]
    format %.2f [expr {[dict get $row gm] / [dict get $row id]}]
} 7.50

test devices-gmid-2 {a gm/ID beyond weak inversion fails} -body {
    tapcal::devices::at_gmid [tapcal::kit::corner tt] pfet 20 60
} -returnCodes error -match glob -result {gm/ID of 60 is out of the table*}

test devices-vgs-1 {a gate voltage outside the sweep fails} -body {
    tapcal::devices::at_vgs [tapcal::kit::corner tt] nfet 1 2.5
} -returnCodes error -match glob -result {a gate voltage of 2.5 V is out of the table*}

test devices-body-1 {reverse body bias raises the gate voltage at a current, more for more bias} {
    set corner [tapcal::kit::corner tt]
    set plain [dict get [tapcal::devices::biased $corner pfet 1 2e-7 0.3 0.0 5.88] vgs]
    set small [dict get [tapcal::devices::biased $corner pfet 1 2e-7 0.3 0.2 5.88] vgs]
    set large [dict get [tapcal::devices::biased $corner pfet 1 2e-7 0.3 0.4 5.88] vgs]
    list [expr {$small - $plain > 0.01}] [expr {$large > $small}]
} {1 1}

test devices-width-1 {a device is read from the table nearest its width on a log scale, from either side} {
    lmap size {0.42 1 1.7 1.8 5.4 5.5 10 30} {tapcal::devices::table_width $size}
} {1 1 1 3 3 10 10 10}

test devices-grid-1 {at a grid point the interpolation gives the table itself} {
    set corner [tapcal::kit::corner tt]
    set direct [tapcal::devices::at_current $corner pfet 1 2e-7 0.2 0.3 5.88]
    set biased [tapcal::devices::biased $corner pfet 1 2e-7 0.2 0.3 5.88]
    list [expr {abs([dict get $biased vgs] - [dict get $direct vgs]) < 1e-12}] \
        [expr {abs([dict get $biased gds] / [dict get $direct gds] - 1.0) < 1e-9}]
} {1 1}

test devices-grid-2 {between grid points the output conductance lies between its neighbours} {
    set corner [tapcal::kit::corner tt]
    set low [dict get [tapcal::devices::biased $corner pfet 1 2e-7 0.2 0.3 5.88] gds]
    set middle [dict get [tapcal::devices::biased $corner pfet 1 2e-7 0.25 0.3 5.88] gds]
    set high [dict get [tapcal::devices::biased $corner pfet 1 2e-7 0.3 0.3 5.88] gds]
    list [expr {$low > $middle}] [expr {$middle > $high}]
} {1 1}

test devices-grid-3 {a drain voltage below the grid fails} -body {
    tapcal::devices::biased [tapcal::kit::corner tt] pfet 1 2e-7 0.01 0.3 5.88
} -returnCodes error -match glob -result {a drain voltage of 0.010 V lies outside the device tables*}

test devices-grid-4 {a body bias above the grid fails} -body {
    tapcal::devices::biased [tapcal::kit::corner tt] pfet 1 2e-7 0.2 1.2 5.88
} -returnCodes error -match glob -result {a reverse body bias of 1.200 V lies outside the device tables*}

test devices-grid-5 {a current that no gate voltage reaches fails} -body {
    tapcal::devices::at_current [tapcal::kit::corner tt] pfet 20 1.0
} -returnCodes error -match glob -result {pfet at L = 20 can't carry 1 A/um*}

test devices-type-1 {an unknown device type fails} -body {
    tapcal::devices::rows [tapcal::kit::corner tt] nokit_fet 1
} -returnCodes error -result {no device table named 'nokit_fet'}

test devices-key-1 {the cache key names the ngspice version, each model file and the sweep deck} {
    set key [tapcal::devices::key [tapcal::kit::corner tt]]
    list [regexp {^ngspice \S+\n} $key] [regexp {[0-9a-f]{32}  \S+/parameters_fet_tt.spice} $key] \
        [regexp {[0-9a-f]{32}  \S+/models_fet.spice} $key] [regexp {\n[0-9a-f]{32} deck\n[0-9a-f]{32} noise deck\n$} $key]
} {1 1 1 1}

test devices-key-2 {tables made from another kit, simulator or sweep are not reused} {
    set corner [tapcal::kit::corner tt]
    set key [tapcal::devices::key $corner]
    list [tapcal::devices::cached $corner $key] [tapcal::devices::cached $corner [string map {ngspice nokit_spice} $key]]
} {1 0}

# Noise tables

test devices-noise-1 {at a row of the table the lookup gives that row, scaled by width} {
    set corner [tapcal::kit::corner tt]
    tapcal::devices::load_noise $corner pfet 10
    set row [lindex $tapcal::devices::noise_tables(tt,pfet,10,20) 40]
    set density [expr {[lindex $row 0] / 10.0}]
    set psd [tapcal::devices::noise $corner pfet 20 $density 20]
    list [expr {abs([lindex $psd 0] / (2.0 * [lindex $row 1]) - 1.0) < 1e-6}] \
        [expr {abs([lindex $psd end] / (2.0 * [lindex $row end]) - 1.0) < 1e-6}]
} {1 1}

test devices-noise-2 {between rows the density lies between its neighbours, from either side} {
    set corner [tapcal::kit::corner tt]
    tapcal::devices::load_noise $corner pfet 10
    set low [lindex $tapcal::devices::noise_tables(tt,pfet,10,20) 40]
    set high [lindex $tapcal::devices::noise_tables(tt,pfet,10,20) 41]
    set middle [expr {sqrt([lindex $low 0] * [lindex $high 0]) / 10.0}]
    set value [lindex [tapcal::devices::noise $corner pfet 20 $middle 10] 10]
    set a [lindex $low 11]
    set b [lindex $high 11]
    expr {$value > min($a, $b) && $value < max($a, $b)}
} 1

test devices-noise-3 {the thermal floor of a strongly inverted PMOS lies near 4 kT gm} {
    set corner [tapcal::kit::corner tt]
    set point [tapcal::devices::at_gmid $corner pfet 20 8]
    set psd [tapcal::devices::noise $corner pfet 20 [dict get $point id] 1]
    set ratio [expr {[lindex $psd 12] / (4.0 * 1.380649e-23 * 300.15 * [dict get $point gm])}]
    expr {$ratio > 0.5 && $ratio < 1.5}
} 1

test devices-noise-4 {a density that no row reaches fails} -body {
    tapcal::devices::noise [tapcal::kit::corner tt] pfet 20 1.0 10
} -returnCodes error -match glob -result {no noise of pfet at L = 20*}

test devices-noise-5 {a garbled noise table fails with its line} -body {
    set corner [dict create name garbled]
    file mkdir [tapcal::path build devices]
    file copy -force [file join $cases noise_table_garbled.csv] [tapcal::devices::noise_file_of $corner pfet 10]
    tapcal::devices::load_noise $corner pfet 10
} -returnCodes error -match glob -result {*garbled_pfet_w10_noise.csv:3: 'x1e-24' is not a number}

test devices-current-1 {at a grid point the current is the table's} {
    set corner [tapcal::kit::corner tt]
    set direct [tapcal::devices::at_vgs $corner pfet 20 1.0 0.2 0.3 10]
    set value [tapcal::devices::current_at $corner pfet 20 1.0 0.2 0.3 20]
    expr {abs($value / (20.0 * [dict get $direct id]) - 1.0) < 1e-9}
} 1

test devices-current-2 {the current falls with body bias and rises with drain voltage} {
    set corner [tapcal::kit::corner tt]
    set plain [tapcal::devices::current_at $corner pfet 20 1.0 0.2 0.0 10]
    list [expr {[tapcal::devices::current_at $corner pfet 20 1.0 0.2 0.45 10] < $plain}] \
        [expr {[tapcal::devices::current_at $corner pfet 20 1.0 0.4 0.0 10] > $plain}]
} {1 1}

test devices-table-1 {a device table with a value that is not finite fails with its line} -body {
    set corner [dict create name garbled]
    file mkdir [tapcal::path build devices]
    file copy -force [file join $cases device_table_inf.csv] [tapcal::devices::file_of $corner pfet 10]
    tapcal::devices::load $corner pfet 10
} -returnCodes error -match glob -result {*garbled_pfet_w10.csv:3: 'Inf' is not a number}

test devices-table-2 {a missing device table fails, naming it} -body {
    tapcal::devices::load [dict create name nokit_corner] pfet 10
} -returnCodes error -match glob -result {*nokit_corner_pfet_w10.csv: no device table; run tapcal devices first}

# A copy of the tt table of 10 um PMOS devices under another corner name, edited by a script.
# Each gate step holds a row of every length, so every seventh row is always one of L = 20 um.
proc devices_copy {name script} {
    set source [tapcal::devices::file_of [tapcal::kit::corner tt] pfet 10]
    set lines [split [string trimright [tapcal::read_file $source] \n] \n]
    set lines [apply [list {lines} $script] $lines]
    set corner [dict create name $name]
    tapcal::write_file [tapcal::devices::file_of $corner pfet 10] [join $lines \n]\n
    return $corner
}

test devices-table-3 {a table with every seventh row deleted and its key unchanged fails as it is read} -body {
    set corner [devices_copy sparse {
        set kept {}
        set index 0
        foreach line $lines {
            if {$index == 0 || $index % 7 != 0} {
                lappend kept $line
            }
            incr index
        }
        return $kept
    }]
    tapcal::devices::load $corner pfet 10
} -returnCodes error -match glob -result {*sparse_pfet_w10.csv: no rows at L = 20, |VDS| = 0.05, VSB = 0}

test devices-table-4 {a table with a row repeated fails, and so does one with a gate step out of place} -body {
    set repeated [devices_copy repeated {linsert $lines 20 [lindex $lines 20]}]
    set moved [devices_copy moved {
        set row [split [lindex $lines 1] ,]
        lset row 5 0.005
        lreplace $lines 1 1 [join $row ,]
    }]
    list [catch {tapcal::devices::load $repeated pfet 10} one] $one [catch {tapcal::devices::load $moved pfet 10} other] $other
} -match glob -result {1 {*repeated_pfet_w10.csv: 182 gate steps at L = 8, |VDS| = 0.05, VSB = 0, not 181} 1 {*moved_pfet_w10.csv: gate step 0 at L = 0.15, |VDS| = 0.05, VSB = 0 is 0.005 V}}

# Every file of tt copied under another corner name, so that one can be taken away
test devices-key-3 {the cache is not used when a noise table is missing} {
    set tt [tapcal::kit::corner tt]
    set copy [dict create name cachecopy]
    foreach from [list {*}[tapcal::devices::files_of $tt] [tapcal::devices::key_of $tt]] to [list {*}[tapcal::devices::files_of $copy] [tapcal::devices::key_of $copy]] {
        file copy -force $from $to
    }
    set key [tapcal::devices::key $tt]
    set before [tapcal::devices::cached $copy $key]
    file delete [tapcal::devices::noise_file_of $copy pfet 1]
    list $before [tapcal::devices::cached $copy $key]
} {1 0}

# The current is interpolated on a log scale between the two drain points around it. At
# 0.675 V it is the geometric mean of those at 0.45 and 0.9 V, and at 0.5 V it lies a ninth
# of the way, from the lower side.
test devices-current-3 {between the last two drain points the current follows their log interpolation} {
    set corner [tapcal::kit::corner tt]
    set low [dict get [tapcal::devices::at_vgs $corner pfet 1 1.0 0.45 0 1] id]
    set high [dict get [tapcal::devices::at_vgs $corner pfet 1 1.0 0.9 0 1] id]
    set middle [tapcal::devices::current_at $corner pfet 1 1.0 0.675 0 1]
    set near [tapcal::devices::current_at $corner pfet 1 1.0 0.5 0 1]
    list [expr {abs($middle / sqrt($low * $high) - 1.0) < 1e-9}] \
        [expr {abs($near / exp(log($low) + (log($high) - log($low)) / 9.0) - 1.0) < 1e-9}] [expr {$high > $low}]
} {1 1 1}

test devices-nearest-1 {the nearest grid point from either side and in either order, the lower of two as near} {
    list [tapcal::devices::nearest {0 0.3 0.6 0.9} 0.4] [tapcal::devices::nearest {0 0.3 0.6 0.9} 0.5] \
        [tapcal::devices::nearest {0.9 0.6 0.3 0} 0.4] [tapcal::devices::nearest {0.9 0.6 0.3 0} 0.5] \
        [tapcal::devices::nearest {0.75 0.5 0.25 0} 0.375] [tapcal::devices::nearest {0 0.3 0.6 0.9} 2.0]
} {0.3 0.6 0.3 0.6 0.25 0.9}

test devices-nearest-2 {an empty grid fails} -body {
    tapcal::devices::nearest {} 0.4
} -returnCodes error -result {an empty grid has no point near 0.4}

# Low-threshold PMOS

test devices-lvt-1 {the lvt deck holds lvt PMOS from 0.35 um up and none at 0.15 um, named apart from the other types} {
    set corner [tapcal::kit::corner tt]
    set lines [split [tapcal::devices::deck $corner pfet_lvt] \n]
    set lvt [lsearch -all -inline -regexp $lines {^x\S+ \S+ \S+ \S+ \S+ sky130_fd_pr__pfet_01v8_lvt }]
    set names {}
    foreach type $tapcal::devices::types {
        foreach line [split [tapcal::devices::deck $corner $type] \n] {
            if {[string index $line 0] eq "x"} {
                lappend names [lindex $line 0]
            }
        }
    }
    list [llength [lsearch -all -regexp $lvt { l=0\.35$}]] [llength [lsearch -all -regexp $lvt { l=0\.15$}]] \
        [llength [lsearch -all -inline -regexp $lvt {^xl}]] [llength $lvt] \
        [expr {[llength [lsort -unique $names]] == [llength $names]}]
} {84 0 588 588 1}

test devices-lvt-2 {the noise deck holds lvt PMOS from 0.35 um up and none at 0.15 um} {
    set lines [split [tapcal::devices::noise_deck [tapcal::kit::corner tt]] \n]
    set lvt [lsearch -all -inline -regexp $lines {^x\S+ \S+ \S+ \S+ \S+ sky130_fd_pr__pfet_01v8_lvt }]
    list [llength [lsearch -all -regexp $lvt { l=0\.35$}]] [llength [lsearch -all -regexp $lvt { l=0\.15$}]] [llength $lvt]
} {3 0 21}

test devices-lvt-3 {a lookup of the lvt PMOS returns the gm/ID asked for, at a lower threshold than the plain PMOS} {
    set corner [tapcal::kit::corner tt]
    set lvt [tapcal::devices::at_gmid $corner pfet_lvt 1 15]
    set plain [tapcal::devices::at_gmid $corner pfet 1 15]
    list [expr {abs([dict get $lvt gm] / [dict get $lvt id] - 15.0) < 0.05}] [expr {[dict get $lvt vth] < [dict get $plain vth] - 0.1}]
} {1 1}

test devices-lvt-4 {a lookup of the lvt PMOS at a length outside its own list fails} -body {
    tapcal::devices::at_gmid [tapcal::kit::corner tt] pfet_lvt 0.15 15
} -returnCodes error -result {a length of 0.15 is not in the device tables (0.35, 0.5, 1, 2, 4, 8, 20)}

test devices-lvt-5 {the plain PMOS keeps its own lengths, without 0.35 um} -body {
    tapcal::devices::rows [tapcal::kit::corner tt] pfet 0.35
} -returnCodes error -result {a length of 0.35 is not in the device tables (0.15, 0.5, 1, 2, 4, 8, 20)}

test devices-lvt-6 {a missing lvt table fails, naming it} -body {
    tapcal::devices::at_gmid [dict create name nokit_corner] pfet_lvt 1 15
} -returnCodes error -match glob -result {*nokit_corner_pfet_lvt_w10.csv: no device table; run tapcal devices first}

test devices-lvt-7 {a missing lvt noise table fails, naming it} -body {
    tapcal::devices::noise [dict create name nokit_corner] pfet_lvt 1 1e-6 10
} -returnCodes error -match glob -result {*nokit_corner_pfet_lvt_w10_noise.csv: no noise table; run tapcal devices first}

test devices-lvt-8 {the edge overlap of the lvt PMOS comes from its own two shortest lengths} {
    set corner [tapcal::kit::corner ss_hot]
    set near [tapcal::devices::overlap $corner pfet_lvt 0.35 3]
    set far [tapcal::devices::overlap $corner pfet_lvt 0.5 3]
    set edge [tapcal::devices::edge_overlap $corner pfet_lvt 3]
    expr {abs($edge / ($near - 0.35 * ($far - $near) / 0.15) - 1.0) < 1e-9}
} 1

test devices-lvt-9 {the thermal floor of a strongly inverted lvt PMOS lies near 4 kT gm} {
    set corner [tapcal::kit::corner tt]
    set point [tapcal::devices::at_gmid $corner pfet_lvt 20 8]
    set psd [tapcal::devices::noise $corner pfet_lvt 20 [dict get $point id] 1]
    set ratio [expr {[lindex $psd 12] / (4.0 * 1.380649e-23 * 300.15 * [dict get $point gm])}]
    expr {$ratio > 0.5 && $ratio < 1.5}
} 1

test devices-lvt-10 {the cache is not used when an lvt table is missing} {
    set tt [tapcal::kit::corner tt]
    set copy [dict create name lvtcopy]
    foreach from [list {*}[tapcal::devices::files_of $tt] [tapcal::devices::key_of $tt]] to [list {*}[tapcal::devices::files_of $copy] [tapcal::devices::key_of $copy]] {
        file copy -force $from $to
    }
    set key [tapcal::devices::key $tt]
    set before [tapcal::devices::cached $copy $key]
    file delete [tapcal::devices::file_of $copy pfet_lvt 3]
    set after [tapcal::devices::cached $copy $key]
    file delete {*}[tapcal::devices::files_of $copy] [tapcal::devices::key_of $copy]
    list $before $after [llength [lsearch -all [tapcal::devices::files_of $tt] *_pfet_lvt_*]]
} {1 0 6}

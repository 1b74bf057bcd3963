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
    lmap size {0.42 1 3.1 3.2 5.88 10 30} {tapcal::devices::table_width $size}
} {1 1 1 10 10 10 10}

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
        [regexp {[0-9a-f]{32}  \S+/models_fet.spice} $key] [regexp {\n[0-9a-f]{32} deck\n$} $key]
} {1 1 1 1}

test devices-key-2 {tables made from another kit, simulator or sweep are not reused} {
    set corner [tapcal::kit::corner tt]
    set key [tapcal::devices::key $corner]
    list [tapcal::devices::cached $corner $key] [tapcal::devices::cached $corner [string map {ngspice nokit_spice} $key]]
} {1 0}

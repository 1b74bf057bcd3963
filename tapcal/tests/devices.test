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

test devices-body-1 {reverse body bias raises the threshold, more for more bias} {
    set corner [tapcal::kit::corner tt]
    set small [tapcal::devices::vth_shift $corner pfet 1 1.1 0.2]
    set large [tapcal::devices::vth_shift $corner pfet 1 1.1 0.4]
    list [expr {$small > 0.01}] [expr {$large > $small}]
} {1 1}

* Ramp buffer: supply current, follower error across the input range and loop gain with and without load
.include $ROOT/build/netlist/trim.spice
.include $ROOT/build/netlist/buffer_s.spice
.include $ROOT/build/netlist/buffer_open.spice
.include $ROOT/build/netlist/sizes.spice
.param vref=0.9

Vdd vdd 0 {vdd}
Vsupply supply 0 {vdd}
Ibias vdd ibias {ibias}
Vref vref 0 {vref}
Xtrim vdd 0 ibias vref vref vbp vbt vbc trim

* follower with its load, on a supply of its own
Vin in 0 {vref / 2}
Xfollow supply 0 ibias in out buffer_s
Cload out 0 {b_cload}

* loop gain: a series source at the gate of the inverting input, which draws no current
Vloaded in_loaded 0 {vref / 2}
Xloaded vdd 0 ibias in_loaded out_loaded fb_loaded buffer_open
Vbreak_loaded fb_loaded out_loaded dc 0 ac 1
Cloaded out_loaded 0 {b_cload}
Vbare in_bare 0 {vref / 2}
Xbare vdd 0 ibias in_bare out_bare fb_bare buffer_open
Vbreak_bare fb_bare out_bare dc 0 ac 1

.control
set num_threads=1
op
let supply_current = -i(vsupply)
echo supply_current = $&supply_current

* error from its value at mid-scale, over the fit's range, at the bottom and at the top
dc vin 0.05 1.0 0.005
let error = v(out) - v(in)
meas dc error_mid find error at=0.45
meas dc error_high max error from=0.09 to=0.9
meas dc error_low min error from=0.09 to=0.9
meas dc error_floor find error at=0.05
meas dc error_top find error at=1.0
let follow_error = max(abs(error_high - error_mid), abs(error_low - error_mid))
let floor_error = error_floor - error_mid
let top_error = error_top - error_mid
echo follow_error = $&follow_error
echo floor_error = $&floor_error
echo top_error = $&top_error

* gain at 1 Hz, the lag from the low-frequency slope at 100 kHz, and the phase margins
ac dec 20 1 1g
let loaded = -v(out_loaded) / v(fb_loaded)
let bare = -v(out_bare) / v(fb_bare)
let loaded_db = db(loaded)
let bare_db = db(bare)
let loaded_phase = 180 / pi * cph(loaded)
let bare_phase = 180 / pi * cph(bare)
meas ac gain_db find loaded_db at=1
meas ac slope_db find loaded_db at=1e5
meas ac loaded_cross find loaded_phase when loaded_db=0
meas ac bare_cross find bare_phase when bare_db=0
let lag = 1 / (2 * pi * 1e5 * 10 ^ (slope_db / 20))
let pm_loaded = 180 + loaded_cross
let pm_bare = 180 + bare_cross
echo gain_db = $&gain_db
echo lag = $&lag
echo pm_loaded = $&pm_loaded
echo pm_bare = $&pm_bare
.endc
.end

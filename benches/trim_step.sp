* Trim path settling: the trim device's gate after a step of vctrl across the calibrating range
.include $ROOT/build/netlist/source.spice
.include $ROOT/build/netlist/trim.spice
.include $ROOT/build/netlist/sizes.spice
.param vref=0.9 low=$VLOW high=$VHIGH

Vdd vdd 0 {vdd}
Ibias vdd ibias {ibias}
Vref vref 0 {vref}
Vdump vdump 0 {vref}
Vmaster vout_m 0 {vref}
Vslave vout_s 0 {vref}
Vrun_m run_m 0 0
Vrun_s run_s 0 {vdd}
Vctrl vctrl 0 pwl(0 {low} 1u {low} 1.001u {high} 3u {high} 3.001u {low})
Xtrim vdd 0 ibias vctrl vref vbp vbt vbc trim
Xsource vdd 0 vbp vbt vbc run_m run_s vout_m vout_s vdump source
.options reltol=1e-5

.control
set num_threads=1
tran 1n 5u 0 1n
meas tran top find v(vbt) at=2.99u
meas tran bottom find v(vbt) at=4.99u
let band = 0.0005 * abs(top - bottom)
let rise = abs(v(vbt) - top)
let fall = abs(v(vbt) - bottom)
meas tran up_done when rise=band fall=last from=1u to=3u
meas tran down_done when fall=band fall=last from=3u to=5u
let settle_up = up_done - 1.001u
let settle_down = down_done - 3.001u
echo step_settle_up_s = $&settle_up
echo step_settle_down_s = $&settle_down
.endc
.end

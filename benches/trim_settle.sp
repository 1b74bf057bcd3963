* Trim mirror settling: the trim device's gate after a step of the trim current through its diode copy
.include $ROOT/build/netlist/source.spice
.include $ROOT/build/netlist/sizes.spice
.include $ROOT/benches/source_bias.sp
.param vref=0.9 low=0.16 high=0.40

Vdd vdd 0 {vdd}
Vdump vdump 0 {vref}
Vmaster vout_m 0 {vref}
Vslave vout_s 0 {vref}
Vrun_m run_m 0 0
Vrun_s run_s 0 {vdd}
Xbias vdd vbp unused vbc source_bias ratio={trim_low}
XD2a vbt vbt vdd vdd sky130_fd_pr__pfet_01v8 w={trim_finger} l={trim_l}
XD2b vbt vbt vdd vdd sky130_fd_pr__pfet_01v8 w={trim_finger} l={trim_l}
Xsource vdd 0 vbp vbt vbc run_m run_s vout_m vout_s vdump source

* The steps span the trim current that calibrates the CI corners, 0.885 to 1.12 times
* nominal, up at 1 us and down at 3 us
Itrim vbt 0 pwl(0 {low*inom} 1u {low*inom} 1.001u {high*inom} 3u {high*inom} 3.001u {low*inom})
.options reltol=1e-5

* The gate, not the source's current, is held to the band. The fixed stack's middle node
* answers the cascode's small move at each step over microseconds, which is common to the
* master and the slave and is not the trim path's.
.control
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
echo settle_up_s = $&settle_up
echo settle_down_s = $&settle_down
.endc
.end

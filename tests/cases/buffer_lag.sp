* buffer_s behind a ramp of the full-scale slope with 1 pF, for the lag against the .ac figure
.include $ROOT/build/netlist/trim.spice
.include $ROOT/build/netlist/buffer_s.spice
.include $ROOT/build/netlist/sizes.spice
.param vref=0.9 slope={vref / ramp_time}

Vdd vdd 0 {vdd}
Ibias vdd ibias {ibias}
Vref vref 0 {vref}
Xtrim vdd 0 ibias vref vref vbp vbt vbc trim
Vin in 0 pwl(0 0.1 200n 0.1 1.2u {0.1 + slope * 1u})
Xfollow vdd 0 ibias in out buffer_s
Cload out 0 {b_cload}

* the output's offset at the start is taken off, so the lag is the extra delay on the ramp
.control
set num_threads=1
tran 0.5n 1.2u 0 0.5n
meas tran offset find v(out) at=190n
meas tran early find v(in) at=0.6u
meas tran input find v(in) at=1.1u
meas tran output find v(out) at=1.1u
let lag_ramp = (input - (output - offset + 0.1)) / ((input - early) / 0.5u)
echo lag_ramp = $&lag_ramp
.endc
.end

* Integrator holding: the drift of vctrl over one cycle and of the offset store from clock 2 to clock 20
.include $ROOT/build/netlist/trim.spice
.include $ROOT/build/netlist/integrator.spice
.include $ROOT/build/netlist/sizes.spice
.param vref=0.9

Vdd vdd 0 {vdd}
Ibias vdd ibias {ibias}
Vref vref 0 {vref}
Vsense vsense 0 {vref}
Vpreset preset 0 0
Vrst rst_m 0 pwl(0 {vdd} 200n {vdd} 205n 0)
Vsample sample 0 0
Vintegr integr 0 0
Xtrim vdd 0 ibias vctrl vref vbp vbt vbc trim
Xintegrator vdd 0 ibias vref vsense vctrl preset rst_m sample integr integrator
.ic v(vctrl)=$VCAL
.options reltol=1e-6 vntol=1e-9

* vctrl floats on C_int from the start, and the offset store once rst_m has fallen
.control
set num_threads=1
tran 2n 2.8u 0 2n
meas tran vctrl_start find v(vctrl) at=300n
meas tran vctrl_end find v(vctrl) at=2.7u
meas tran vaz_start find v(xintegrator.vaz) at=300n
meas tran vaz_end find v(xintegrator.vaz) at=2.1u
let vctrl_drift = vctrl_end - vctrl_start
let vaz_drift = vaz_end - vaz_start
echo vctrl_drift = $&vctrl_drift
echo vaz_drift = $&vaz_drift
.endc
.end

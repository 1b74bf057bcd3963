* Transfer of the master's error onto vctrl: two masters 10 mV above and below vref after the stop edge
.include $ROOT/build/netlist/ramp_m.spice
.include $ROOT/build/netlist/trim.spice
.include $ROOT/build/netlist/integrator.spice
.include $ROOT/build/netlist/sizes.spice
.param vref=0.9 error=10m

Vdd vdd 0 {vdd}
Ibias vdd ibias {ibias}
Vref vref 0 {vref}
Vpreset preset 0 pwl(0 {vdd} 100n {vdd} 105n 0)
Vrst rst_m 0 pwl(0 {vdd} 200n {vdd} 205n 0)
Vsample sample 0 pwl(0 0 300n 0 305n {vdd} 500n {vdd} 505n 0)
Vintegr integr 0 pwl(0 0 350n 0 355n {vdd} 450n {vdd} 455n 0)
Xtrim vdd 0 ibias vctrl_up vref vbp vbt vbc trim
Xramp_up vdd 0 0 sample master_up vsense_up ramp_m
Xint_up vdd 0 ibias vref vsense_up vctrl_up preset rst_m sample integr integrator
Xramp_down vdd 0 0 sample master_down vsense_down ramp_m
Xint_down vdd 0 ibias vref vsense_down vctrl_down preset rst_m sample integr integrator
.ic v(master_up)={vref+error} v(master_down)={vref-error}
.options reltol=1e-5

* The step of vctrl per volt of error, and the step that the switches give alone, which the
* loop turns into a settled error of step / K_i
.control
set num_threads=1
tran 0.5n 700n 0 0.5n
meas tran up_before find v(vctrl_up) at=340n
meas tran up_after find v(vctrl_up) at=650n
meas tran down_before find v(vctrl_down) at=340n
meas tran down_after find v(vctrl_down) at=650n
let k_i = -((up_after - up_before) - (down_after - down_before)) / 0.02
let offset = ((up_after - up_before) + (down_after - down_before)) / 2
echo k_i = $&k_i
echo offset = $&offset
.endc
.end

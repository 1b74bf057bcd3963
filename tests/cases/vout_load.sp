* Design review, DR16: the slave ramp with and without 50 fF on its node
.include $ROOT/build/netlist/source.spice
.include $ROOT/build/netlist/ramp_s.spice
.include $ROOT/build/netlist/sizes.spice
.include $ROOT/benches/source_bias.sp
.param vref=0.9

Vdd vdd 0 {vdd}
Vref vref 0 {vref}
Vmaster vout_m 0 0
Vrst rst 0 pwl(0 {vdd} 200n {vdd} 205n 0)
Vrun run 0 pwl(0 0 300n 0 305n {vdd})
Xbias vdd vbp vbt vbc source_bias ratio=1.0
Xsource_bare vdd 0 vbp vbt vbc 0 run vout_m vout_bare vref source
Xramp_bare vdd 0 rst 0 vout_bare vref ramp_s
Xsource_loaded vdd 0 vbp vbt vbc 0 run vout_m vout_loaded vref source
Xramp_loaded vdd 0 rst 0 vout_loaded vref ramp_s
Cload vout_loaded 0 50f

.options reltol=1e-5

.control
tran 2n 2.2u 0 2n
meas tran bare_10 when v(vout_bare)=0.09
meas tran bare_90 when v(vout_bare)=0.81
meas tran loaded_10 when v(vout_loaded)=0.09
meas tran loaded_90 when v(vout_loaded)=0.81
let change = 100 * ((bare_90 - bare_10) / (loaded_90 - loaded_10) - 1)
echo slope_change_pct = $&change
.endc
.end

* Ramp bench: source and ramp_s at 0.72, 1.0 and 1.45 times the nominal current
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

Xbias_lo vdd vbp_lo vbt_lo vbc_lo source_bias ratio=0.72
Xsource_lo vdd 0 vbp_lo vbt_lo vbc_lo 0 run vout_m vout_lo vref source
Xramp_lo vdd 0 rst 0 vout_lo vref ramp_s
Xbias_nom vdd vbp_nom vbt_nom vbc_nom source_bias ratio=1.0
Xsource_nom vdd 0 vbp_nom vbt_nom vbc_nom 0 run vout_m vout_nom vref source
Xramp_nom vdd 0 rst 0 vout_nom vref ramp_s
Xbias_hi vdd vbp_hi vbt_hi vbc_hi source_bias ratio=1.45
Xsource_hi vdd 0 vbp_hi vbt_hi vbc_hi 0 run vout_m vout_hi vref source
Xramp_hi vdd 0 rst 0 vout_hi vref ramp_s

* The default reltol left the pedestal up to 0.5 mV off its converged value
.options reltol=1e-5

* Each ramp runs until it passes 90% of full scale, which takes 2.6 us at the low end.
.control
tran 2n 3.2u 0 2n
wrdata ramp_0p72.dat v(run) v(vout_lo)
wrdata ramp_1p00.dat v(run) v(vout_nom)
wrdata ramp_1p45.dat v(run) v(vout_hi)
.endc
.end

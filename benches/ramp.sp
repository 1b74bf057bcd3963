* Ramp bench: channel_s at 0.72, 1.0 and 1.45 times the nominal current
.include $ROOT/build/netlist/channel_s.spice
.include $ROOT/build/netlist/sizes.spice
.include $ROOT/benches/channel_bias.sp
.param inom=1.125u vref=0.9

Vdd vdd 0 {vdd}
Vref vref 0 {vref}
Vrst rst 0 pwl(0 {vdd} 200n {vdd} 205n 0)
Vrun run 0 pwl(0 0 300n 0 305n {vdd})
Vsample sample 0 0

Xbias_lo vdd vbp_lo vbc_lo channel_bias ratio=0.72
Xlo vdd 0 vbp_lo vbc_lo rst run sample vout_lo vref vref channel_s
Xbias_nom vdd vbp_nom vbc_nom channel_bias ratio=1.0
Xnom vdd 0 vbp_nom vbc_nom rst run sample vout_nom vref vref channel_s
Xbias_hi vdd vbp_hi vbc_hi channel_bias ratio=1.45
Xhi vdd 0 vbp_hi vbc_hi rst run sample vout_hi vref vref channel_s

* Each ramp runs until it passes 90% of full scale, which takes 2.6 us at the low end.
.control
tran 2n 3.2u 0 2n
wrdata ramp_0p72.dat v(run) v(vout_lo)
wrdata ramp_1p00.dat v(run) v(vout_nom)
wrdata ramp_1p45.dat v(run) v(vout_hi)
.endc
.end

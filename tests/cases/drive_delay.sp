* Delay of the slave switch's drive, from the run input crossing half the supply to the NAND output crossing it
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
Xsource vdd 0 vbp vbt vbc 0 run vout_m vout vref source
Xramp vdd 0 rst 0 vout vref ramp_s
.options reltol=1e-5

.control
tran 0.05n 320n 0 0.05n
meas tran input when v(run)={vdd/2} rise=1
meas tran output when v(xsource.gate_s)={vdd/2} fall=1
let delay = output - input
echo delay_s = $&delay
.endc
.end

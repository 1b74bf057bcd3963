* The ramp bench's nominal channel through buffer_s with 1 pF on vout_s and buffer_m on the master node
.include $ROOT/build/netlist/source.spice
.include $ROOT/build/netlist/ramp_m.spice
.include $ROOT/build/netlist/ramp_s.spice
.include $ROOT/build/netlist/core.spice
.include $ROOT/build/netlist/trim.spice
.include $ROOT/build/netlist/buffer_s.spice
.include $ROOT/build/netlist/buffer_m.spice
.include $ROOT/build/netlist/sizes.spice
.include $ROOT/benches/source_bias.sp
.param vref=0.9

Vdd vdd 0 {vdd}
Vref vref 0 {vref}
Ibias vdd ibias {ibias}
Vrst rst 0 pwl(0 {vdd} 200n {vdd} 205n 0)
Vrun run 0 pwl(0 0 300n 0 305n {vdd})

* the buffers' bias from the trim cell's diode, with vctrl at vref
Xtrim vdd 0 ibias vref vref vbp_trim vbt_trim vbc_trim trim

* the master is held discharged, and its buffer loads it as in the timer
Xbias_nom vdd vbp_nom vbt_nom vbc_nom source_bias ratio=1.0
Xcore_nom vdd 0 vbp_nom vbt_nom vbc_nom 0 run vdd rst 0 master_nom slave_nom vref vref core
Xbuffer_s_nom vdd 0 ibias slave_nom vout_nom buffer_s
Cload_nom vout_nom 0 {b_cload}
Xbuffer_m_nom vdd 0 ibias master_nom copy_nom buffer_m

* The default reltol left the pedestal up to 0.5 mV off its converged value
.options reltol=1e-5

.control
set num_threads=1
tran 2n 2.2u 0 2n
wrdata ramp_1p00.dat v(run) v(vout_nom)
.endc
.end

* Design review, DR16: the slave ramp through buffer_s with no load and with 1 pF on vout_s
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
Xtrim vdd 0 ibias vref vref vbp_trim vbt_trim vbc_trim trim
Xbias vdd vbp vbt vbc source_bias ratio=1.0
Xcore_bare vdd 0 vbp vbt vbc 0 run vdd rst 0 master_bare slave_bare vref vref core
Xbuffer_s_bare vdd 0 ibias slave_bare vout_bare buffer_s
Xbuffer_m_bare vdd 0 ibias master_bare copy_bare buffer_m
Xcore_loaded vdd 0 vbp vbt vbc 0 run vdd rst 0 master_loaded slave_loaded vref vref core
Xbuffer_s_loaded vdd 0 ibias slave_loaded vout_loaded buffer_s
Xbuffer_m_loaded vdd 0 ibias master_loaded copy_loaded buffer_m
Cload vout_loaded 0 1p

.options reltol=1e-5

.control
set num_threads=1
tran 2n 2.2u 0 2n
meas tran bare_10 when v(vout_bare)=0.09
meas tran bare_90 when v(vout_bare)=0.81
meas tran loaded_10 when v(vout_loaded)=0.09
meas tran loaded_90 when v(vout_loaded)=0.81
let change = 100 * ((bare_90 - bare_10) / (loaded_90 - loaded_10) - 1)
echo slope_change_pct = $&change
.endc
.end

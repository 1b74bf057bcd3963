* Second review, case 2: channel_s with and without 50 fF on its ramp node
.include $ROOT/build/netlist/channel_s.spice
.include $ROOT/build/netlist/sizes.spice
.include $ROOT/benches/channel_bias.sp
.param inom=1.125u vref=0.9

Vdd vdd 0 {vdd}
Vref vref 0 {vref}
Vrst rst 0 pwl(0 {vdd} 200n {vdd} 205n 0)
Vrun run 0 pwl(0 0 300n 0 305n {vdd})
Vsample sample 0 0
Xbias vdd vbp vbc channel_bias ratio=1.0
Xbare vdd 0 vbp vbc rst run sample vout_bare vref vref channel_s
Xloaded vdd 0 vbp vbc rst run sample vout_loaded vref vref channel_s
Cload vout_loaded 0 50f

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

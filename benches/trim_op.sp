* Trim path: the source's current from the trim cell at five control voltages, and its slope at the predicted calibrated control voltage and where the current reaches the calibrated one
.include $ROOT/build/netlist/source.spice
.include $ROOT/build/netlist/trim.spice
.include $ROOT/build/netlist/sizes.spice
.param vref=0.9

Vdd vdd 0 {vdd}
Ibias vdd ibias {ibias}
Vref vref 0 {vref}
Vctrl vctrl 0 {vref}
Vdump vdump 0 {vref}
Vmaster vout_m 0 {vref}
Vslave vout_s 0 {vref}
Vrun_m run_m 0 0
Vrun_s run_s 0 {vdd}
Xtrim vdd 0 ibias vctrl vref vbp vbt vbc trim
Xsource vdd 0 vbp vbt vbc run_m run_s vout_m vout_s vdump source

* The slave ramp is held at full scale. The bias devices' margins are read at the
* calibrated point.
.control
set num_threads=1
let index = 0
foreach offset -0.2 -0.1 0 0.1 0.2
  let control = 0.9 + $offset
  alter vctrl dc = $&control
  op
  let current = i(vslave)
  echo current_$&index = $&current
  let index = index + 1
end
let control = $VCAL + 0.005
alter vctrl dc = $&control
op
let current = i(vslave)
set up = $&current
let control = $VCAL - 0.005
alter vctrl dc = $&control
op
let current = i(vslave)
set down = $&current
let gm_t = ($up - $down) / 0.01
echo gm_t = $&gm_t
alter vctrl dc = $VCAL
op
let margin = @m.xtrim.xn1.msky130_fd_pr__nfet_01v8[vds] - @m.xtrim.xn1.msky130_fd_pr__nfet_01v8[vdsat]
echo margin_xn1 = $&margin
let margin = @m.xtrim.xn2.msky130_fd_pr__nfet_01v8[vds] - @m.xtrim.xn2.msky130_fd_pr__nfet_01v8[vdsat]
echo margin_xn2 = $&margin
let margin = @m.xtrim.xn3a.msky130_fd_pr__nfet_01v8[vds] - @m.xtrim.xn3a.msky130_fd_pr__nfet_01v8[vdsat]
echo margin_xn3a = $&margin
let margin = @m.xtrim.xn3b.msky130_fd_pr__nfet_01v8[vds] - @m.xtrim.xn3b.msky130_fd_pr__nfet_01v8[vdsat]
echo margin_xn3b = $&margin

* The sample's own slope where its current reaches the one that calibrates the corner
dc Vctrl 0.5 1.3 0.002
let current = i(vslave)
let slope = deriv(current)
meas dc vctrl_own find v(vctrl) when current=$TARGET
meas dc gm_t_own find slope when current=$TARGET
echo vctrl_own = $&vctrl_own
echo gm_t_own = $&gm_t_own
.endc
.end

* Operating point of the source at 0.72, 1.0 and 1.45 times the nominal current
.include $ROOT/build/netlist/source.spice
.include $ROOT/build/netlist/sizes.spice
.include $ROOT/benches/source_bias.sp
.param vref=0.9 ratio=1

Vdd vdd 0 {vdd}
Vdump vdump 0 {vref}
Vmaster vout_m 0 {vref}
Vslave vout_s 0 dc {vref} ac 1
Vrun_m run_m 0 0
Vrun_s run_s 0 {vdd}
Xbias vdd vbp vbt vbc source_bias ratio={ratio}
Xsource vdd 0 vbp vbt vbc run_m run_s vout_m vout_s vdump source

* The slave ramp is held at full scale. The stack's margin is that of its lower device,
* which leaves saturation first.
.control
let index = 0
foreach ratio 0.72 1.0 1.45
  alterparam ratio = $ratio
  reset
  op
  let current = i(vslave)
  let vsg_fix = v(vdd) - v(vbp)
  let vsg_trim = v(vdd) - v(vbt)
  let vbc = v(vbc)
  let vds_src = v(vdd) - v(xsource.src)
  let steer_node = v(xsource.casc)
  let gm_casc = @m.xsource.xp3.msky130_fd_pr__pfet_01v8[gm]
  let gds_casc = @m.xsource.xp3.msky130_fd_pr__pfet_01v8[gds]
  let margin_fix = abs(@m.xsource.xp1b.msky130_fd_pr__pfet_01v8[vds]) - @m.xsource.xp1b.msky130_fd_pr__pfet_01v8[vdsat]
  let margin_trim = abs(@m.xsource.xp2a.msky130_fd_pr__pfet_01v8[vds]) - @m.xsource.xp2a.msky130_fd_pr__pfet_01v8[vdsat]
  let margin_casc = abs(@m.xsource.xp3.msky130_fd_pr__pfet_01v8[vds]) - @m.xsource.xp3.msky130_fd_pr__pfet_01v8[vdsat]
  echo current_$&index = $&current
  echo vsg_fix_$&index = $&vsg_fix
  echo vsg_trim_$&index = $&vsg_trim
  echo vbc_$&index = $&vbc
  echo vds_src_$&index = $&vds_src
  echo steer_node_$&index = $&steer_node
  echo gm_casc_$&index = $&gm_casc
  echo gds_casc_$&index = $&gds_casc
  echo margin_fix_$&index = $&margin_fix
  echo margin_trim_$&index = $&margin_trim
  echo margin_casc_$&index = $&margin_casc
  ac lin 1 1 1
  let gds_out = -real(i(vslave))
  echo gds_out_$&index = $&gds_out
  save i(vslave) @m.xsource.xp3.msky130_fd_pr__pfet_01v8[vds] @m.xsource.xp3.msky130_fd_pr__pfet_01v8[vdsat]
  dc Vslave 0 1.6 0.005
  let margin = abs(@m.xsource.xp3.msky130_fd_pr__pfet_01v8[vds]) - @m.xsource.xp3.msky130_fd_pr__pfet_01v8[vdsat]
  meas dc vout_max when margin=0 fall=1
  echo vout_max_$&index = $&vout_max
  save all
  let index = index + 1
end
.endc
.end

* Operating point of channel_s with the source current reported 4.5% high, for the check tests
.include $ROOT/build/netlist/channel_s.spice
.include $ROOT/build/netlist/sizes.spice
.include $ROOT/benches/channel_bias.sp
.param inom=1.125u vref=0.9 ratio=1

Vdd vdd 0 {vdd}
Vdump vdump 0 dc {vref} ac 1
Vsense vsense 0 {vref}
Vrst rst 0 0
Vrun run 0 0
Vsample sample 0 0
Xbias vdd vbp vbc channel_bias ratio={ratio}
Xch vdd 0 vbp vbc rst run sample vout vsense vdump channel_s

* With run low the current goes to the dump node, which stands in for the ramp node here.
.control
let index = 0
foreach ratio 0.72 1.0 1.45
  alterparam ratio = $ratio
  reset
  op
  let current = 1.045 * i(vdump)
  let vsg_src = v(vdd) - v(vbp)
  let vbc = v(vbc)
  let vds_src = v(vdd) - v(xch.src3)
  let gm_casc = @m.xch.xp2.msky130_fd_pr__pfet_01v8[gm]
  let gds_casc = @m.xch.xp2.msky130_fd_pr__pfet_01v8[gds]
  let margin_casc = abs(@m.xch.xp2.msky130_fd_pr__pfet_01v8[vds]) - @m.xch.xp2.msky130_fd_pr__pfet_01v8[vdsat]
  echo current_$&index = $&current
  echo vsg_src_$&index = $&vsg_src
  echo vbc_$&index = $&vbc
  echo vds_src_$&index = $&vds_src
  echo gm_casc_$&index = $&gm_casc
  echo margin_casc_$&index = $&margin_casc
  echo gds_casc_$&index = $&gds_casc
  ac lin 1 1 1
  let gds_out = -real(i(vdump))
  echo gds_out_$&index = $&gds_out
  save i(vdump) @m.xch.xp2.msky130_fd_pr__pfet_01v8[vds] @m.xch.xp2.msky130_fd_pr__pfet_01v8[vdsat]
  dc Vdump 0 1.6 0.005
  let margin = abs(@m.xch.xp2.msky130_fd_pr__pfet_01v8[vds]) - @m.xch.xp2.msky130_fd_pr__pfet_01v8[vdsat]
  meas dc vout_max when margin=0 fall=1
  echo vout_max_$&index = $&vout_max
  save all
  let index = index + 1
end
.endc
.end

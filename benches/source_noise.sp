* Noise of the source's current into the slave ramp held at full scale
.include $ROOT/build/netlist/source.spice
.include $ROOT/build/netlist/sizes.spice
.include $ROOT/benches/source_bias.sp
.param vref=0.9 ratio=1

Vdd vdd 0 {vdd}
Vdump vdump 0 {vref}
Vmaster vout_m 0 {vref}
Vslave slave 0 {vref}
Vsense vout_s slave 0
Hsense sense 0 Vsense 1
Vrun_m run_m 0 0
Vrun_s run_s 0 {vdd}
Vin in 0 0 ac 1
Xbias vdd vbp vbt vbc source_bias ratio={ratio}
Xsource vdd 0 vbp vbt vbc run_m run_s vout_m vout_s vdump source

* Hsense turns the slave current into a voltage at 1 V/A. Each device's own share is
* written, so the bias copies' noise can be left out. Tapcal puts the current that
* calibrates the corner in place of $CALIBRATED.
.control
set filetype=ascii
set appendwrite
foreach ratio 0.72 1.0 1.45 $CALIBRATED
  alterparam ratio = $ratio
  reset
  noise v(sense) Vin dec 20 10 1e9 1
  setplot noise1
  write noise.raw onoise.m.xsource.xp1a.msky130_fd_pr__pfet_01v8 onoise.m.xsource.xp1b.msky130_fd_pr__pfet_01v8 onoise.m.xsource.xp2a.msky130_fd_pr__pfet_01v8 onoise.m.xsource.xp2b.msky130_fd_pr__pfet_01v8 onoise.m.xsource.xp3.msky130_fd_pr__pfet_01v8 onoise.m.xsource.xp4.msky130_fd_pr__pfet_01v8 onoise.m.xsource.xp5.msky130_fd_pr__pfet_01v8 onoise.m.xsource.xp6.msky130_fd_pr__pfet_01v8 onoise_spectrum
  destroy all
end
.endc
.end

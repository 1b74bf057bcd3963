* Noise bench: end-point noise of the slave ramp at full scale, from source and ramp_s
.include $ROOT/build/netlist/source.spice
.include $ROOT/build/netlist/ramp_s.spice
.include $ROOT/build/netlist/sizes.spice
.include $ROOT/benches/source_bias.sp
.param vref=0.9 ratio=1

Vdd vdd 0 {vdd}
Vdump vdump 0 {vref}
Vmaster vout_m 0 {vref}
Vref vref 0 {vref}
Vrun_m run_m 0 0
Vrun_s run_s 0 {vdd}
Xbias vdd vbp vbt vbc source_bias ratio={ratio}
Xsource vdd 0 vbp vbt vbc run_m run_s vout_m vout_s vdump source
Xramp vdd 0 0 0 vout_s vref ramp_s

* The ramp node is held at full scale. Hsense turns the current into it into a voltage at
* 1 V/A, and Vslave's ac drive reads the node's capacitance.
Vslave slave 0 dc {vref} ac 1
Vsense vout_s slave 0
Hsense sense 0 Vsense 1
Vin in 0 0 ac 1

* The bias copies stand in for the trim cell. Their noise is not the source's, so ideal
* capacitors hold the bias lines still above a few hertz.
Cbp vbp vdd 10u
Cbt vbt vdd 10u
Cbc vbc vdd 10u

* temperature of the run, for the reset noise
Btemp temp 0 v=temper

* Each ratio writes its current noise and prints the ramp node's capacitance and the
* temperature; tapcal measure noise weights the noise by the integrate-and-dump response
* and adds kT/C of the reset.
.csparam ramp_time_s={ramp_time}

.control
echo "ramp_time_s = $&ramp_time_s"
set filetype=ascii
set appendwrite
foreach ratio 0.72 1.0 1.45
  alterparam ratio = $ratio
  reset
  op
  let temp = v(temp)
  echo "* ratio $ratio"
  echo "temp_c = $&temp"
  ac lin 1 100k 100k
  let ramp_c = abs(imag(i(vsense))) / (2 * pi * 100e3) * 1e12
  echo "ramp_c_pf = $&ramp_c"
  noise v(sense) Vin dec 20 10 1e9 1
  setplot noise1
  write noise.raw onoise_spectrum
  destroy all
end
.endc
.end

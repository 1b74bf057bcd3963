* Drain current noise of two pfets into a noiseless 1 ohm load, written as raw files for the tests
* noise_deck_file in tapcal/tests/helpers.tcl runs it once a suite run, in build/runs/case_noise_deck. noise.test edits its garbled files from noise_small.raw.
Vdd vdd 0 {vdd}
Vin gate 0 dc 0.9 ac 1
Vbias bias 0 1.0
X1 out gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1
X2 out bias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1
Rload out 0 1 noisy=0

.control
set num_threads=1
set filetype=ascii

* fine spectrum and its integrated plot in one file
noise v(out) Vin dec 10 10 1e9 1
setplot noise1
write noise_good.raw onoise.m.x1.msky130_fd_pr__pfet_01v8 onoise.m.x2.msky130_fd_pr__pfet_01v8 onoise_spectrum
set appendwrite
setplot noise2
write noise_good.raw onoise_total
unset appendwrite

* three points, the base of the garbled files
noise v(out) Vin dec 1 10 1e3 1
setplot noise3
write noise_small.raw onoise.m.x1.msky130_fd_pr__pfet_01v8 onoise.m.x2.msky130_fd_pr__pfet_01v8
set filetype=binary
write noise_binary.raw onoise.m.x1.msky130_fd_pr__pfet_01v8 onoise.m.x2.msky130_fd_pr__pfet_01v8
set filetype=ascii

ac dec 1 10 1e3
write noise_complex.raw v(out)
.endc
.end

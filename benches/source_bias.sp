* Source bias from currents, for the benches

* The fixed stack and the trim device take their gates from copies of themselves. The
* cascode gate is a long diode at the fixed current, so it is static like the stack's.
.subckt source_bias vdd vbp vbt vbc ratio=1
Ifix vbp 0 {trim_low*inom}
XD1a fix vbp vdd vdd sky130_fd_pr__pfet_01v8 w={fix_w} l={fix_l}
XD1b vbp vbp fix vdd sky130_fd_pr__pfet_01v8 w={fix_w} l={fix_l}
Itrim vbt 0 {max(ratio-trim_low, 0)*inom}
XD2a vbt vbt vdd vdd sky130_fd_pr__pfet_01v8 w={trim_finger} l={trim_l}
XD2b vbt vbt vdd vdd sky130_fd_pr__pfet_01v8 w={trim_finger} l={trim_l}
Icascode vbc 0 {trim_low*inom}
XD3 vbc vbc vdd vdd sky130_fd_pr__pfet_01v8 w={bias_w} l={bias_l}
.ends source_bias

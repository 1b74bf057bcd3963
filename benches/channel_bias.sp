* Channel bias from a current, for the benches

* The mirror input copies the channel's source stack, and the cascode gate is a long
* diode at the same current, so both follow the current as it is trimmed.
.subckt channel_bias vdd vbp vbc ratio=1
Isource vbp 0 {ratio*inom}
XD1a d1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w={src_w} l={src_l}
XD1b d2 vbp d1 vdd sky130_fd_pr__pfet_01v8 w={src_w} l={src_l}
XD1c vbp vbp d2 vdd sky130_fd_pr__pfet_01v8 w={src_w} l={src_l}
Icascode vbc 0 {ratio*inom}
XD2 vbc vbc vdd vdd sky130_fd_pr__pfet_01v8 w={bias_w} l={bias_l}
.ends channel_bias

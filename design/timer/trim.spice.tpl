* trim cell, filled by tapcal netlist: the bias mirrors from ibias, the gates of the source's
* fixed stack and cascode, and the degenerated pair that turns vctrl into the trim current
.subckt trim vdd vss ibias vctrl vref vbp vbt vbc

* NMOS mirror from the 1 uA bias: the diode, the sinks of the stack's and the cascode's
* diodes, and the two halves of the pair's tail
XN0 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w={mir_w} l={mir_l} m=5
XN1 vbp ibias vss vss sky130_fd_pr__nfet_01v8 w={sink_w} l={mir_l} m=4
XN2 vbc ibias vss vss sky130_fd_pr__nfet_01v8 w={sink_w} l={mir_l} m=4
XN3a sa ibias vss vss sky130_fd_pr__nfet_01v8 w={tail_w} l={mir_l} m=2
XN3b sb ibias vss vss sky130_fd_pr__nfet_01v8 w={tail_w} l={mir_l} m=2

* degenerated pair, vctrl against vref, with the trim device's diode copy on vctrl's side
* and a matching copy on the other
XNa vbt vctrl sa vss sky130_fd_pr__nfet_01v8 w={pair_w} l={pair_l}
XNb vbd vref sb vss sky130_fd_pr__nfet_01v8 w={pair_w} l={pair_l}
XR sa sb vss sky130_fd_pr__res_xhigh_po_0p35 l={res_l}

* diode copies: the fixed stack, the trim device in its two fingers and its twin, and the
* long cascode bias
XD1a fix vbp vdd vdd sky130_fd_pr__pfet_01v8 w={fix_w} l={fix_l}
XD1b vbp vbp fix vdd sky130_fd_pr__pfet_01v8 w={fix_w} l={fix_l}
XD2a vbt vbt vdd vdd sky130_fd_pr__pfet_01v8 w={trim_finger} l={trim_l}
XD2b vbt vbt vdd vdd sky130_fd_pr__pfet_01v8 w={trim_finger} l={trim_l}
XD4a vbd vbd vdd vdd sky130_fd_pr__pfet_01v8 w={trim_finger} l={trim_l}
XD4b vbd vbd vdd vdd sky130_fd_pr__pfet_01v8 w={trim_finger} l={trim_l}
XD3 vbc vbc vdd vdd sky130_fd_pr__pfet_01v8 w={bias_w} l={bias_l}
.ends trim

* unity-gain buffer, filled by tapcal netlist. An lvt PMOS pair folds into NMOS cascodes over
* a wide-swing NMOS mirror, and an NMOS common-source stage drives the output, so the input
* reaches 1.0 V from 1.62 V and the output stays linear down to 0.05 V. Miller compensation
* with a series resistor whose zero takes the output pole at 1 pF. The benches' open-loop copy
* brings the inverting input out as a port.
.subckt {cell} vdd vss ibias in out {fb_port}

* bias: an NMOS finger from ibias into the PMOS diode, and a PMOS copy into the cascode's
* gate stack, whose lower device in triode sets the folding nodes' drain voltage
XB1 vbp ibias vss vss sky130_fd_pr__nfet_01v8 w={finger_w} l={finger_l}
XB2 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w={b_unit_w} l={b_unit_l} m={b_diode_m}
XB3 vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w={b_unit_w} l={b_unit_l} m={b_ref_m}
XB4 vbn vbn vbs vss sky130_fd_pr__nfet_01v8 w={b_ncb_w} l={b_ncb_l}
XB5 vbs vbn vss vss sky130_fd_pr__nfet_01v8 w={b_ncb_w} l={b_ncb_l}

* tail and lvt pair: the inverting input on the mirror's diode side
XT tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w={b_unit_w} l={b_unit_l} m={b_tail_m}
XP1 f1 {fb} tail vdd sky130_fd_pr__pfet_01v8_lvt w={b_pair_w} l={b_pair_l} m={b_pair_m}
XP2 f2 in tail vdd sky130_fd_pr__pfet_01v8_lvt w={b_pair_w} l={b_pair_l} m={b_pair_m}

* folding sinks with their gates on d1, NMOS cascodes, PMOS sources into d1 and d2
XN1 f1 d1 vss vss sky130_fd_pr__nfet_01v8 w={b_sink_w} l={b_sink_l} m={b_sink_m}
XN2 f2 d1 vss vss sky130_fd_pr__nfet_01v8 w={b_sink_w} l={b_sink_l} m={b_sink_m}
XC1 d1 vbn f1 vss sky130_fd_pr__nfet_01v8 w={b_casc_w} l={b_casc_l}
XC2 d2 vbn f2 vss sky130_fd_pr__nfet_01v8 w={b_casc_w} l={b_casc_l}
XS1 d1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w={b_unit_w} l={b_unit_l} m={b_fold_m}
XS2 d2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w={b_unit_w} l={b_unit_l} m={b_fold_m}

* output stage, and the compensation: resistor from d2, capacitor's bottom plate on the output
XO out d2 vss vss sky130_fd_pr__nfet_01v8 w={b_out_w} l={b_out_l} m={b_out_m}
XL out vbp vdd vdd sky130_fd_pr__pfet_01v8 w={b_unit_w} l={b_unit_l} m={b_load_m}
XR d2 cz vss sky130_fd_pr__res_xhigh_po_0p35 l={b_rz_l}
XCC cz out sky130_fd_pr__cap_mim_m3_1 w={b_cc_side} l={b_cc_side}
.ends {cell}

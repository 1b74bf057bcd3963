* ramp cell, filled by tapcal netlist for ramp_m and ramp_s
.subckt {cell} vdd vss rst sample vout vsense

* discharge switch
XN1 vout rst vss vss sky130_fd_pr__nfet_01v8 w={dis_w} l={dis_l}

* sense switch and its inverter
XN2 vout sample vsense vss sky130_fd_pr__nfet_01v8 w={sense_nw} l={sense_l}
XP1 vout sample_b vsense vdd sky130_fd_pr__pfet_01v8 w={sense_pw} l={sense_l}
XP2 sample_b sample vdd vdd sky130_fd_pr__pfet_01v8 w={inv_pw} l={inv_l}
XN3 sample_b sample vss vss sky130_fd_pr__nfet_01v8 w={inv_nw} l={inv_l}

* ramp capacitor, top plate on the ramp node
XC1 vout vss sky130_fd_pr__cap_mim_m3_1 w={c_side} l={c_side}
.ends {cell}

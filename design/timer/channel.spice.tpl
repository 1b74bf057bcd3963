* ramp channel, filled by tapcal netlist
.subckt {cell} vdd vss vbp vbc rst run sample vout vsense vdump

* current source, a series stack of three, and its cascode
XP1a src1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w={src_w} l={src_l}
XP1b src2 vbp src1 vdd sky130_fd_pr__pfet_01v8 w={src_w} l={src_l}
XP1c src3 vbp src2 vdd sky130_fd_pr__pfet_01v8 w={src_w} l={src_l}
XP2 casc vbc src3 vdd sky130_fd_pr__pfet_01v8 w={casc_w} l={casc_l}

* steering pair, into the ramp node or the dump node
XP3 vout run_b casc vdd sky130_fd_pr__pfet_01v8 w={steer_w} l={steer_l}
XP4 vdump run casc vdd sky130_fd_pr__pfet_01v8 w={steer_w} l={steer_l}

* discharge and sense switches
XN1 vout rst vss vss sky130_fd_pr__nfet_01v8 w={dis_w} l={dis_l}
XN2 vout sample vsense vss sky130_fd_pr__nfet_01v8 w={sense_nw} l={sense_l}
XP5 vout sample_b vsense vdd sky130_fd_pr__pfet_01v8 w={sense_pw} l={sense_l}

* local inverters
XP6 run_b run vdd vdd sky130_fd_pr__pfet_01v8 w={inv_pw} l={inv_l}
XN6 run_b run vss vss sky130_fd_pr__nfet_01v8 w={inv_nw} l={inv_l}
XP7 sample_b sample vdd vdd sky130_fd_pr__pfet_01v8 w={inv_pw} l={inv_l}
XN7 sample_b sample vss vss sky130_fd_pr__nfet_01v8 w={inv_nw} l={inv_l}

* ramp capacitor, top plate on the ramp node
XC1 vout vss sky130_fd_pr__cap_mim_m3_1 w={c_side} l={c_side}
.ends {cell}

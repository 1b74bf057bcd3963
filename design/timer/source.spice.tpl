* shared current source, filled by tapcal netlist
.subckt source vdd vss vbp vbt vbc run_m run_s vout_m vout_s vdump

* fixed stack, trim output device in two fingers and the cascode over both
XP1a fix vbp vdd vdd sky130_fd_pr__pfet_01v8 w={fix_w} l={fix_l}
XP1b src vbp fix vdd sky130_fd_pr__pfet_01v8 w={fix_w} l={fix_l}
XP2a src vbt vdd vdd sky130_fd_pr__pfet_01v8 w={trim_finger} l={trim_l}
XP2b src vbt vdd vdd sky130_fd_pr__pfet_01v8 w={trim_finger} l={trim_l}
XP3 casc vbc src vdd sky130_fd_pr__pfet_01v8 w={casc_w} l={casc_l}

* steering switches into the master, the slave and the dump node
XP4 vout_m gate_m casc vdd sky130_fd_pr__pfet_01v8 w={steer_w} l={steer_l}
XP5 vout_s gate_s casc vdd sky130_fd_pr__pfet_01v8 w={steer_w} l={steer_l}
XP6 vdump gate_d casc vdd sky130_fd_pr__pfet_01v8 w={steer_w} l={steer_l}

* master switch drive, a NAND with one input tied high so that it matches the slave's
XP7 gate_m run_m vdd vdd sky130_fd_pr__pfet_01v8 w={inv_pw} l={inv_l}
XP8 gate_m vdd vdd vdd sky130_fd_pr__pfet_01v8 w={inv_pw} l={inv_l}
XN7 gate_m run_m tie_m vss sky130_fd_pr__nfet_01v8 w={inv_nw} l={inv_l}
XN8 tie_m vdd vss vss sky130_fd_pr__nfet_01v8 w={inv_nw} l={inv_l}

* slave switch drive, blocked while run_m is high
XP9 gate_s run_s vdd vdd sky130_fd_pr__pfet_01v8 w={inv_pw} l={inv_l}
XP10 gate_s run_m_b vdd vdd sky130_fd_pr__pfet_01v8 w={inv_pw} l={inv_l}
XN9 gate_s run_s tie_s vss sky130_fd_pr__nfet_01v8 w={inv_nw} l={inv_l}
XN10 tie_s run_m_b vss vss sky130_fd_pr__nfet_01v8 w={inv_nw} l={inv_l}

XP11 run_m_b run_m vdd vdd sky130_fd_pr__pfet_01v8 w={inv_pw} l={inv_l}
XN11 run_m_b run_m vss vss sky130_fd_pr__nfet_01v8 w={inv_nw} l={inv_l}

* A twin of the run_m inverter on run_s, so that both runs load and couple alike
XP14 run_s_b run_s vdd vdd sky130_fd_pr__pfet_01v8 w={inv_pw} l={inv_l}
XN14 run_s_b run_s vss vss sky130_fd_pr__nfet_01v8 w={inv_nw} l={inv_l}

* dump switch drive, on only while neither ramp switch is
XP12 gate_d gate_m vdd vdd sky130_fd_pr__pfet_01v8 w={inv_pw} l={inv_l}
XP13 gate_d gate_s vdd vdd sky130_fd_pr__pfet_01v8 w={inv_pw} l={inv_l}
XN12 gate_d gate_m tie_d vss sky130_fd_pr__nfet_01v8 w={inv_nw} l={inv_l}
XN13 tie_d gate_s vss vss sky130_fd_pr__nfet_01v8 w={inv_nw} l={inv_l}
.ends source

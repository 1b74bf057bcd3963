* integrator, filled by tapcal netlist. The gm stage drives the master's error charge through
* C_int into the master capacitor while integr is high, so vctrl moves by the master's error
* times C_master / C_int. The stage is auto-zeroed during rst_m, and its output is held on a
* dummy node at vctrl otherwise.
.subckt integrator vdd vss ibias vref vsense vctrl preset rst_m sample integr

* gm stage: the output sources current while vsense is below vref. The auxiliary pair takes
* the offset stored on vaz.
XM1 d1 vref tail vss sky130_fd_pr__nfet_01v8 w={gm_w} l={gm_l}
XM2 out vsense tail vss sky130_fd_pr__nfet_01v8 w={gm_w} l={gm_l}
XM3 out vaz taux vss sky130_fd_pr__nfet_01v8 w={az_w} l={gm_l}
XM4 d1 vref taux vss sky130_fd_pr__nfet_01v8 w={az_w} l={gm_l}
XM5 tail ibias vss vss sky130_fd_pr__nfet_01v8 w={finger_w} l={finger_l} m={tail_m}
XM6 taux ibias vss vss sky130_fd_pr__nfet_01v8 w={finger_w} l={finger_l} m={aux_m}
XP1 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w={load_w} l={load_l}
XP2 out d1 vdd vdd sky130_fd_pr__pfet_01v8 w={load_w} l={load_l}

* output into vctrl while integr, onto vaz while rst_m, and onto the dummy node otherwise
XS1n out integr vctrl vss sky130_fd_pr__nfet_01v8 w={tg_nw} l={tg_l}
XS1p out integr_b vctrl vdd sky130_fd_pr__pfet_01v8 w={tg_pw} l={tg_l}
XS2n out hold dummy vss sky130_fd_pr__nfet_01v8 w={tg_nw} l={tg_l}
XS2p out hold_b dummy vdd sky130_fd_pr__pfet_01v8 w={tg_pw} l={tg_l}
XS3n out rst_m vaz vss sky130_fd_pr__nfet_01v8 w={tg_nw} l={tg_l}
XS3p out rst_m_b vaz vdd sky130_fd_pr__pfet_01v8 w={tg_pw} l={tg_l}
XC2 vaz vss sky130_fd_pr__cap_mim_m3_1 w={caz_side} l={caz_side}

* follower that holds the dummy node at vctrl
XF1 f1 vctrl ftail vss sky130_fd_pr__nfet_01v8 w={fol_w} l={fol_l}
XF2 dummy dummy ftail vss sky130_fd_pr__nfet_01v8 w={fol_w} l={fol_l}
XF3 f1 f1 vdd vdd sky130_fd_pr__pfet_01v8 w={folp_w} l={folp_l}
XF4 dummy f1 vdd vdd sky130_fd_pr__pfet_01v8 w={folp_w} l={folp_l}
XF5 ftail ibias vss vss sky130_fd_pr__nfet_01v8 w={finger_w} l={finger_l} m={fol_m}

* C_int, its bottom plate on vref, or on vsense while integr
XC1 vctrl bp sky130_fd_pr__cap_mim_m3_1 w={cint_side} l={cint_side}
XS4n bp integr_b vref vss sky130_fd_pr__nfet_01v8 w={tg_nw} l={tg_l}
XS4p bp integr vref vdd sky130_fd_pr__pfet_01v8 w={tg_pw} l={tg_l}
XS5n bp integr vsense vss sky130_fd_pr__nfet_01v8 w={tg_nw} l={tg_l}
XS5p bp integr_b vsense vdd sky130_fd_pr__pfet_01v8 w={tg_pw} l={tg_l}

* vsense held at vref while sample is low, and dummies that give back the sense switch's
* channel charge when it closes
XS6n vsense sample_b vref vss sky130_fd_pr__nfet_01v8 w={tg_nw} l={tg_l}
XS6p vsense sample vref vdd sky130_fd_pr__pfet_01v8 w={tg_pw} l={tg_l}
XD1 vsense sample_b vsense vss sky130_fd_pr__nfet_01v8 w={dummy_w} l={sense_l}
XD2 vsense sample vsense vdd sky130_fd_pr__pfet_01v8 w={sense_pw} l={sense_l}

* preset: vctrl to vref
XS7n vctrl preset vref vss sky130_fd_pr__nfet_01v8 w={tg_nw} l={tg_l}
XS7p vctrl preset_b vref vdd sky130_fd_pr__pfet_01v8 w={tg_pw} l={tg_l}

* inverters, and hold = nor(integr, rst_m) with its inverse
XI1n integr_b integr vss vss sky130_fd_pr__nfet_01v8 w={inv_nw} l={inv_l}
XI1p integr_b integr vdd vdd sky130_fd_pr__pfet_01v8 w={inv_pw} l={inv_l}
XI2n rst_m_b rst_m vss vss sky130_fd_pr__nfet_01v8 w={inv_nw} l={inv_l}
XI2p rst_m_b rst_m vdd vdd sky130_fd_pr__pfet_01v8 w={inv_pw} l={inv_l}
XI3n sample_b sample vss vss sky130_fd_pr__nfet_01v8 w={inv_nw} l={inv_l}
XI3p sample_b sample vdd vdd sky130_fd_pr__pfet_01v8 w={inv_pw} l={inv_l}
XI4n preset_b preset vss vss sky130_fd_pr__nfet_01v8 w={inv_nw} l={inv_l}
XI4p preset_b preset vdd vdd sky130_fd_pr__pfet_01v8 w={inv_pw} l={inv_l}
XI5n hold integr vss vss sky130_fd_pr__nfet_01v8 w={inv_nw} l={inv_l}
XI6n hold rst_m vss vss sky130_fd_pr__nfet_01v8 w={inv_nw} l={inv_l}
XI5p hm integr vdd vdd sky130_fd_pr__pfet_01v8 w={inv_pw} l={inv_l}
XI6p hold rst_m hm vdd sky130_fd_pr__pfet_01v8 w={inv_pw} l={inv_l}
XI7n hold_b hold vss vss sky130_fd_pr__nfet_01v8 w={inv_nw} l={inv_l}
XI7p hold_b hold vdd vdd sky130_fd_pr__pfet_01v8 w={inv_pw} l={inv_l}
.ends integrator

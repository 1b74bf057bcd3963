# Targets of the timer, read by tapcal size and tapcal check

set spec(kit) sky130

# timing and reference
set spec(vdd) 1.8
set spec(vref) 0.9
set spec(tclk) 100e-9
set spec(count) 16
set spec(rst_time) 200e-9

# shared source and ramp cells
set spec(c_ramp) 2.0e-12
set spec(trim_low) 0.72
set spec(trim_high) 1.45
set spec(fix_l) 20

# The trim device's gate moves in every cycle and must settle within six clocks, so the
# device is short. At 20 um its gate took over 1 us.
set spec(trim_l) 4

set spec(casc_gmid) 18
set spec(casc_l) 1
set spec(steer_w) 1
set spec(switch_l) 0.5
set spec(switch_w) 1
set spec(inv_nw) 0.42
set spec(inv_pw) 0.84
set spec(inv_l) 0.15
set spec(bias_l) 20
set spec(edge_time) 5e-9

# The source keeps this saturation margin at the headroom corner, 30 mV over the 50 mV
# that it needs, because the prediction of a margin is good to 30 mV.
set spec(src_margin) 0.065
set spec(headroom_corner) ss_cold
set spec(headroom_vdd) 1.62

# the source's own share of the slave's end-point noise at full scale
set spec(src_noise) 0.25e-3

# loop cells
set spec(ibias) 1e-6
set spec(c_int) 2.0e-12
set spec(c_az) 0.5e-12

# The loop gain sits above the plan's 0.75 at tt. The resistor and the MiM
# capacitor move together in the corners, which puts ss_hot near the bottom of the band.
set spec(loop_gain) 0.80
# The mirror's gate is shared by every sink, so short devices recover fast after the pair's
# sources step, while their area sets how far each sample's floor and tail halves move.
set spec(mir_l) 4
set spec(mir_gmid) 20
set spec(finger_w) 4
set spec(finger_l) 2
set spec(pair_l) 1
set spec(pair_gmid) 22
set spec(gm_l) 1
set spec(gm_gmid) 22
set spec(transfer_taus) 2.4
set spec(aux_ratio) 0.2
set spec(load_l) 2
set spec(load_gmid) 8
set spec(follow_current) 1e-6
set spec(fol_l) 1
set spec(fol_gmid) 22
set spec(folp_l) 2

# The sense switch carries the transfer's current back into the master capacitor, so its
# NMOS is wider than the other switches. Its PMOS barely conducts at 0.9 V and its channel
# charge moves far more from corner to corner than the NMOS's, which the dummies on vsense
# can't follow, so it stays at the least width.
set spec(sense_w) 4
set spec(sense_pw) 0.42

# The trim range must hold the ratios that calibrate the corners, 0.88 to 1.12, and leave
# out the 0.56 of a half-size master, with ibias 20% off either way
set spec(bias_spread) 0.2
set spec(cover_low) 0.88
set spec(cover_high) 1.12
set spec(half_size_ratio) 0.56
set spec(g_low) 0.5
set spec(g_high) 1.2

# Injection and leakage together may leave this settled error of the master, and the offset
# store may droop this much over a ramp
set spec(settled_limit) 0.3e-3
set spec(droop_limit) 0.1e-3

# Ramp buffers (design review, DR16, DR20 and DR21). The load is the largest that a reader may
# put on vout_s. The time constant is sized at the slowest corner with a quarter of margin.
set spec(b_cload) 1e-12
set spec(b_cc) 0.3e-12
set spec(b_tau_limit) 40e-9
set spec(b_tau_target) 30e-9
# output pole over the loop's unity-gain frequency at tt, before the zero of the series resistor
set spec(b_pole_ratio) 1.3
set spec(b_unit_w) 1
set spec(b_unit_l) 4
set spec(b_diode_m) 4
set spec(b_pair_l) 1
set spec(b_pair_w) 4
set spec(b_sink_l) 2
set spec(b_sink_gmid) 15
set spec(b_casc_l) 1
set spec(b_casc_gmid) 20
set spec(b_ncb_l) 8
set spec(b_ncb_w) 1
set spec(b_out_l) 0.5
set spec(b_out_gmid) 22
set spec(b_fold_share) 0.33
set spec(b_gain_floor) 66
set spec(b_error_limit) 0.2e-3
set spec(b_low_in) 0.09
set spec(b_high_in) 0.9
set spec(b_top_in) 1.0
set spec(b_floor_out) 0.05
set spec(b_pm_floor) 45


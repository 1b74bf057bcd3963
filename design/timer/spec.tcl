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

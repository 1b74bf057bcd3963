# Timer targets with one bad setting, for the sizing tests

set spec(kit) sky130

# timing and reference
set spec(vdd) 1.8
set spec(vref) 0.9
set spec(tclk) 100e-9
set spec(count) 16
set spec(rst_time) 200e-9

# ramp channel
set spec(c_ramp) 2.0e-12
set spec(trim_low) 0.72
set spec(trim_high) 1.45
set spec(src_gmid) 7.5
set spec(src_area) 1700
set spec(src_stack) 3
set spec(casc_gmid) 15
set spec(casc_l) 1
set spec(src_margin) 0.15
set spec(switch_l) 0.5
set spec(swtich_w) 1
set spec(switch_drop) 0.02
set spec(inv_nw) 0.42
set spec(inv_pw) 0.84
set spec(inv_l) 0.15
set spec(bias_l) 20
set spec(edge_time) 5e-9

* a resistor parameter file without the xhigh_po sheet resistance
.param sw_sky130_fd_pr__res_high_po_rs = {325.0+corner_factor*0.0}
.param sw_sky130_fd_pr__res_xhigh_po_rs = {two thousand}

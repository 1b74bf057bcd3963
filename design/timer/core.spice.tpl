* ramp core, filled by tapcal netlist. The slave's sense switch is held open.
.subckt core vdd vss vbp vbt vbc run_m run_s rst_m rst_s sample vout_m vout_s vsense vdump
Xsource vdd vss vbp vbt vbc run_m run_s vout_m vout_s vdump source
Xramp_m vdd vss rst_m sample vout_m vsense ramp_m
Xramp_s vdd vss rst_s vss vout_s vsense ramp_s
.ends core

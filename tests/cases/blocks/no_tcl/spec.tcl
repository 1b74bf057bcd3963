# A block folder with a spec and no block.tcl
set spec(kit) sky130

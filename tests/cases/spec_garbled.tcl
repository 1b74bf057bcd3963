set spec(kit) sky130
set spec(vdd) 1.8
set spec(vref

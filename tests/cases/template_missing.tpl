.subckt {cell} a b
XM1 a b b b sky130_fd_pr__nfet_01v8 w={width} l={length}
.ends {cell}

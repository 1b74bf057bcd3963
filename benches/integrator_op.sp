* Integrator at its operating point, auto-zeroed: the gm stage and its bias margins
.include $ROOT/build/netlist/trim.spice
.include $ROOT/build/netlist/integrator.spice
.include $ROOT/build/netlist/sizes.spice
.param vref=0.9

Vdd vdd 0 {vdd}
Ibias vdd ibias {ibias}
Vref vref 0 {vref}
Vctrl vctrl 0 $VCAL
Vsense vsense 0 {vref}
Vpreset preset 0 0
Vrst rst_m 0 {vdd}
Vsample sample 0 0
Vintegr integr 0 0
Xtrim vdd 0 ibias vctrl vref vbp vbt vbc trim
Xintegrator vdd 0 ibias vref vsense vctrl preset rst_m sample integr integrator

.control
set num_threads=1
op
let gm_e = @m.xintegrator.xm2.msky130_fd_pr__nfet_01v8[gm]
let gm_aux = @m.xintegrator.xm3.msky130_fd_pr__nfet_01v8[gm]
echo gm_e = $&gm_e
echo gm_aux = $&gm_aux
let margin = @m.xintegrator.xm5.msky130_fd_pr__nfet_01v8[vds] - @m.xintegrator.xm5.msky130_fd_pr__nfet_01v8[vdsat]
echo margin_xm5 = $&margin
let margin = @m.xintegrator.xm6.msky130_fd_pr__nfet_01v8[vds] - @m.xintegrator.xm6.msky130_fd_pr__nfet_01v8[vdsat]
echo margin_xm6 = $&margin
let margin = @m.xintegrator.xf5.msky130_fd_pr__nfet_01v8[vds] - @m.xintegrator.xf5.msky130_fd_pr__nfet_01v8[vdsat]
echo margin_xf5 = $&margin
.endc
.end

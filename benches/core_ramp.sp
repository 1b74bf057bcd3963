* Master and slave: core ramps both capacitors with the same current in successive windows
.include $ROOT/build/netlist/source.spice
.include $ROOT/build/netlist/ramp_m.spice
.include $ROOT/build/netlist/ramp_s.spice
.include $ROOT/build/netlist/core.spice
.include $ROOT/build/netlist/sizes.spice
.include $ROOT/benches/source_bias.sp
.param vref=0.9

Vdd vdd 0 {vdd}
Vref vref 0 {vref}
Vrst rst 0 pwl(0 {vdd} 200n {vdd} 205n 0)
Vfirst first 0 pwl(0 0 300n 0 305n {vdd} 1.9u {vdd} 1.905u 0)
Vsecond second 0 pwl(0 0 2.2u 0 2.205u {vdd} 3.8u {vdd} 3.805u 0)

* master first, then slave
Xbias_a vdd vbp_a vbt_a vbc_a source_bias ratio=1.0
Xcore_a vdd 0 vbp_a vbt_a vbc_a first second rst rst 0 master_a slave_a vref vref core

* slave first, then master
Xbias_b vdd vbp_b vbt_b vbc_b source_bias ratio=1.0
Xcore_b vdd 0 vbp_b vbt_b vbc_b second first rst rst 0 master_b slave_b vref vref core

* A 2 ns step with the default reltol left the master-against-slave figures 0.01% off their
* converged values (design review, DR27). reltol 1e-5 converges them at the same step.
.options reltol=1e-5

* Each end is read 200 ns after its own stop edge. The second window follows the first's
* edges, which the first does not, so the mean of both orders is the asymmetry of the
* two ramps themselves.
.control
tran 2n 4.1u 0 2n
meas tran master_first find v(master_a) at=2.1u
meas tran slave_second find v(slave_a) at=4.0u
meas tran slave_first find v(slave_b) at=2.1u
meas tran master_second find v(master_b) at=4.0u
let match = 100 * (slave_second / master_first - 1)
let reverse = 100 * (slave_first / master_second - 1)
let asymmetry = (match + reverse) / 2
echo match_pct = $&match
echo reverse_pct = $&reverse
echo asymmetry_pct = $&asymmetry
.endc
.end

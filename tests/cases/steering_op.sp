* Steering of the source in each state of run_m and run_s
.include $ROOT/build/netlist/source.spice
.include $ROOT/build/netlist/sizes.spice
.include $ROOT/benches/source_bias.sp
.param vref=0.9 master=0 slave=0

Vdd vdd 0 {vdd}
Vdump vdump 0 {vref}
Vmaster vout_m 0 0.45
Vslave vout_s 0 0.45
Vrun_m run_m 0 {master * vdd}
Vrun_s run_s 0 {slave * vdd}
Xbias vdd vbp vbt vbc source_bias ratio=1.0
Xsource vdd 0 vbp vbt vbc run_m run_s vout_m vout_s vdump source

* the share of the current into each of the three nodes, master and slave runs in turn
.control
foreach state 00 01 10 11
  if $state eq 00
    alterparam master = 0
    alterparam slave = 0
  end
  if $state eq 01
    alterparam master = 0
    alterparam slave = 1
  end
  if $state eq 10
    alterparam master = 1
    alterparam slave = 0
  end
  if $state eq 11
    alterparam master = 1
    alterparam slave = 1
  end
  reset
  op
  let total = i(vmaster) + i(vslave) + i(vdump)
  let to_master = i(vmaster) / total
  let to_slave = i(vslave) / total
  let to_dump = i(vdump) / total
  echo master_$state = $&to_master
  echo slave_$state = $&to_slave
  echo dump_$state = $&to_dump
end
.endc
.end

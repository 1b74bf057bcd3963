* Behavioural calibration loop around the controller, run through d_cosim
.param g=0.75 slew=0.1 tau=50n delta=3.6m need=1 start=0.72 low=0.72 high=1.45 hold=0 cycles=22
.param vref=0.9 tclk=100n inom=1.125u cnom=2p cint=2p vstart=0.6 gain=0.5
.param kr={vref / need * gain}
.param gm={g / kr * cint / tclk}
.param imax={slew / kr * cint / tclk}
.param first=200n period={24 * tclk}
.csparam cycles={cycles}
.csparam first={first}
.csparam period={period}
.csparam tclk={tclk}
.csparam fullscale={vref}
.csparam stop={first + cycles * period + 2 * tclk}

* clock, reset and the reader's last request
Vrst rst_n 0 pwl(0 0 150n 0 150.01n 1.8)
Vlast last 0 pwl(0 0 {first + (cycles - 1) * period - 12 * tclk} 0 {first + (cycles - 1) * period - 12 * tclk + 1n} 1.8)
Vone one 0 1.8
ain [rst_n last one] [drst_n dlast done] input
Vcontrol control 0 0
aclock control dclk clock
.model clock d_osc(cntl_array=[-1 1] freq_array=[10e6 10e6] duty_cycle=0.5 init_phase=180 rise_delay=1e-12 fall_delay=1e-12)
.model input adc_bridge(in_low=0.9 in_high=0.9)

* reader: measure once after the first ready, and in the last cycle
aslot_seen done dslot null null dseen null seen
.model seen d_dff
anot dseen dfresh invert
.model invert d_inverter
awant [dready dfresh] dwant both
.model both d_and
arequest [dwant dlast] dmeasure either
.model either d_or

* controller
actrl [dclk drst_n dmeasure dabove dbelow] [dpreset drst_m drun_m dsample dintegr drst_s dslot dready] null ctrl
.model ctrl d_cosim simulation="$ROOT/build/rtl/timer_ctrl.so"
aout [dpreset drst_m drun_m dsample dintegr drst_s dslot dready] [preset rst_m run_m sample integr rst_s slot ready] output
.model output dac_bridge(out_low=0 out_high=1.8 t_rise=10p t_fall=10p)

* trim path: command from vctrl, bounded, then one pole
Vstart vstart 0 {vstart}
Spreset vctrl vstart preset 0 switch
Cint vctrl 0 {cint}
Bcommand command 0 V=max({low}, min({high}, {start} + {gain} * (v(vctrl) - {vstart})))
Rtrim command trim {tau / 1p}
Ctrim trim 0 1p

* master and slave ramps on the shared current
Bmaster 0 vout_m I={inom} * ({hold} * 1.1 * {need} + (1 - {hold}) * v(trim)) * v(run_m) / 1.8
Cmaster vout_m 0 {cnom * need}
Smaster vout_m 0 rst_m 0 switch
Bslave 0 vout_s I={inom} * v(trim) * v(slot) / 1.8
Cslave vout_s 0 {cnom * need}
Sslave vout_s 0 rst_s 0 switch
.model switch sw vt=0.9 vh=0 ron=10 roff=1e12

* gm stage: sensed error, settled within a quarter clock, into the integrator while integr is high
Vref vref 0 {vref}
Bsense sensed 0 V=(v(vref) - v(vout_m)) * v(sample) / 1.8
Rsettle sensed gm_out 3.6k
Csettle gm_out 0 1p
Bintegrate 0 vctrl I={imax} * tanh({gm} * v(gm_out) / {imax}) * v(integr) / 1.8

* window latches, strobed on the rising edge of integr
Bhigh high 0 V=v(gm_out) < -{delta} ? 1.8 : 0
Blow low 0 V=v(gm_out) > {delta} ? 1.8 : 0
awindow [high low] [dhigh dlow] input
aabove dhigh dintegr null null dabove null latch
abelow dlow dintegr null null dbelow null latch
.model latch d_dff

.control
tran 1n $&stop 0 1n
let index = 0
while index < cycles
  let begin = first + index * period
  let middle = begin + 10 * tclk
  meas tran slot_mid find v(slot) at=$&middle
  if slot_mid > 0.9
    let from = begin + 2 * tclk + 0.16u
    let to = begin + 2 * tclk + 1.44u
    let centre = (from + to) / 2
    let moment = (time - centre) * v(vout_s)
    meas tran moment_sum integ moment from=$&from to=$&to
    let slope = 12 * moment_sum / (to - from)^3
    let slave_pct = 100 * (slope / (fullscale / (16 * tclk)) - 1)
    echo cycle_kind = 1
    echo slave_error_pct = $&slave_pct
  else
    let end = begin + 18.2 * tclk
    meas tran master_end find v(vout_m) at=$&end
    echo cycle_kind = 0
  end
  let late = begin + 21 * tclk
  meas tran ready_state find v(ready) at=$&late
  let index = index + 1
end
.endc
.end

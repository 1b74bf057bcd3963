Design review
=============

The timer plan was reviewed before any design work by reviewers who had only the requirements and the plan. Every finding came with a failing case worked through the plan's own numbers or a short simulation, and the plan was changed as the fix column says. Later rounds found DR15 to DR29, and the headings below say which round found each row.

The last column names the test or run that covers a finding. The ramp core (the shared current source ``source``, the ramp cells ``ramp_m`` and ``ramp_s``, and ``core``, which replaced the two channel cells of the first build), the ``ramp`` bench, ``tapcal check timer`` and the CI stage times exist. The noise bench, the controller ``timer_ctrl`` with its co-simulation, and Tapcal's loop model (``tapcal converge``) exist too. The loop cells ``trim`` and ``integrator`` exist too, and so do the ramp buffers ``buffer_s`` and ``buffer_m``, which are not yet in the ``ramp`` bench. Everything else comes with a later part: the window, the buffers in the benches, the ``cal`` bench and its faults, the shaper and ``delaytest``, or the crossings run. Where a later finding changed a fix, the row keeps the case as it was found and gives the fix of the current plan.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 26 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - The gm stage and both window preamps sat straight on ``vout_m``. A 0.9 V ramp in 1.6 µs pulled 0.42 pC of gate charge from them against 1.8 pC into C. The loop calibrates charge, so the slave, which lacks that load, ran 12 to 24% fast. The gm pair alone gave 2.9%, and 20 fF of extra routing on ``vout_m`` gives 1%.
     - serious
     - A sense switch connects ``vout_m`` only after the stop edge, and its far side is held at ``vref`` during the ramp. ``ramp_m`` and ``ramp_s`` are drawn as mirror copies with equal routing, and ``ramp_s`` carries the same switch unused. Since DR18 both ramps take the same shared current, and since DR16 ``buffer_m`` gives the master the same buffer input as the slave.
     - Partly covered now. ``tapcal check timer`` ramps the master and then the slave with the same current in successive windows and holds their end voltages within 0.1% on the schematic (0.0017% at most). The project's own sign-off row ``master_slave_asymmetry`` holds the mean of both orders within 0.1% on the extracted core (0.0033% at most at the four CI corners, commit a50054d). The ``cal`` bench brings ``slope_error`` at every corner.
   * - DR2
     - A matched mirror of about 490 µm² per device put some 8 pF on a gate driven by 4.5 µS, giving a time constant near 1.8 µs. The next ramp started 200 ns after ``integr`` and saw 41% of the update. A loop model then gave ``ready`` at cycle 11 instead of 4 for g = 0.8, and at cycle 19 for g = 1.6.
     - serious
     - Idle clocks follow ``integr`` (a 24-clock cycle), and Tapcal's loop model includes the pole. The planned gate buffer was dropped after DR19. The fixed stack's gate is now static, and only a small trim device's gate moves, settling in the six clocks between the fall of ``integr`` and the next ramp.
     - Partly covered now. ``tapcal converge`` carries the pole, and its cycle map is held against a hand calculation (``loop-hand-3``) and the controller's co-simulation (``loop-cosim-1``). ``tapcal check timer`` steps ``vctrl`` through the trim cell from the lowest to the highest calibrated ratio and holds the trim gate's settling to 0.05% under six clocks at every CI corner (``step_settle`` rows, 104 to 286 ns, with the pole's prediction beside them, the loop cells' page). The ``cal`` bench brings ``ready_cycles`` and the model's agreement within one cycle.
   * - DR3
     - With C_m halved to 1.0 pF the trim rests at its floor, the master ends near 1.2 V with ``above`` set in every cycle, and ``ready`` never rises. The slope ramp waited for ``ready``, so its measure failed and the run was void, which sign-off counts as no catch. A shared ``channel`` cell would also have halved the slave.
     - serious
     - ``c_master`` and ``c_slave`` are separate sizes, and the fault's build reruns netlist and layout but not sizing. The ``cal`` bench runs 22 cycles, ramps the slave in cycle 21 whether or not ``ready`` has risen, and prints ``ready_cycles`` = 22 when it never rises. After DR23 the slope is fitted over a fixed time window, so a slow slave still gives a figure.
     - The ``cal`` bench brings the ``[[fault]]`` entry ``half_size_mim``, which must fail ``spec:slope_error`` (about -28% at tt).
   * - DR4
     - The loop settles at the gm stage's zero, which the old bounds let sit 3.5 mV from ``vref``, while a window edge could be as close as 2.0 mV. With a gm offset of +2.5 mV and the upper latch 1.2 mV low, ``above`` is set in every cycle and ``ready`` never rises. The chance of this is about 4% in each 12-sample set, and nearer the edge noise makes ``ready`` chatter.
     - serious
     - The window latches read the gm stage's own output against ±gm_e·delta, and the gm stage is auto-zeroed during ``rst_m``. The settled error plus 4 sigma of master noise must stay below the lowest delta (2.0 mV).
     - Open, because the window is not built yet. The window and the ``cal`` bench bring ``ready_cycles_mismatch`` and a case in ``tests/cases/`` that adds a +3 sigma gm offset in the bench and must still see ``ready``. A first window was simulated outside CI (the loop cells' page, section Window). Its thresholds fell 2.3 to 5.6 mV from ``vref`` at the four CI corners, where the band is 2.0 to 5.4 mV.
   * - DR5
     - A minimum-length PMOS on ``vctrl`` leaks 2.2 nA when off at ff and 125 C. Leakage acts like injection, so the settled error grows to about 20 mV (2.2% of slope, outside the window) at the ff 125 C crossing and to about 1.2 mV at ss_hot.
     - serious
     - No minimum-length device touches ``vctrl`` (L of 0.5 µm or more, or a T-switch whose middle is held). Injection and leakage together leave at most 0.3 mV of settled error at every corner and crossing. DR22 extended the rule to the auto-zero storage.
     - Partly covered now. No device on ``vctrl`` is shorter than 0.5 um, and ``tapcal check timer`` lets ``vctrl`` float for a cycle at ff and 125 C (``benches/hold.sp``, 1 uV of settled error) and holds the switches' injection as a settled error at every CI corner and at ff and 125 C (-0.24 to 0.12 mV against 0.3 mV). The crossings run brings ``slope_error`` there.
   * - DR6
     - The old slope-error table added up to 1.09%, over the specification's 1% limit, and even a root sum plus bounds gave 0.82% against the 0.5% goal. It also left out the MiM ratio term (0.063% rather than 0.05%), the loop residual at the measured cycle and the ``vctrl`` noise. With those the worst case was about 1.4%.
     - serious
     - Random terms are combined as a root sum and systematic terms are added. The gm stage is auto-zeroed and the pedestal bound drops to 0.6 mV. The plan first grew the mirror to about 1,700 µm² per device for a worst case of 0.58%. DR18 then measured separate sources to be worse than that and replaced them with one shared source, and DR25 raised the loop residual. The worst case is now 0.53% (the architecture, section Error budgets).
     - Partly covered now. The shared source's 24-seed kit Monte Carlo of the master-then-slave ramp gave 0.0202% against 0.0221% predicted. The ``cal`` bench brings ``slope_error_mismatch`` (12 samples) and Tapcal's budget report compared with the spread of the samples.
   * - DR7
     - The loop returns the master's end-point noise to the slave with a variance weight of g / (2 - g), which is 2 at g = 1.6. The noise sampled on C_int is the gm stage's and not kT/C_int. At g = 1.6 the output noise came to about 0.55 mV, where the old formula gave 0.26 mV.
     - serious
     - The noise bench uses the closed-loop variance with every sigma taken from ``.noise``, and g is kept at 1.2 or below. The formula now also carries the noise of ``buffer_s`` and the trim device's flicker noise (the architecture, section Error budgets).
     - Partly covered now. The noise bench gives the slave's own term with the reset's kT/C, and ``noise`` is met after extraction at the four CI corners (0.125 to 0.217 mV, see the ramp core's datasheet, section Noise). ``tapcal check timer`` holds the bench's figure within 20% of its prediction and the current's density within a factor of 1.5. The weighting is checked against a transient of 4,000 ramps driven by ``trrandom`` sources with a fixed seed, in the tests. The loop's terms and ``buffer_s`` come with the timer, and the own row ``noise_closed_loop`` is pending until then.
   * - DR8
     - g scales as 1/(U_T² C²), so a g of 0.8 at tt falls to about 0.35 at ss_hot and ``ready`` takes 12 to 14 cycles there. The trim pair's slope drops further near the ends of its range.
     - minor
     - Both stages are biased from a constant-gm cell, or the error is sampled on a capacitor. Since DR25, g stays between 0.5 and 1.2 over the used part of the trim range, and ``ready`` must come within 12 cycles at every corner.
     - Partly covered now. The error is transferred as charge through C_int, so K_i is C_master / C_int times the transfer's completion, and the trim pair is degenerated by ``xhigh_po``. ``tapcal size timer`` reports g over each corner's used range (0.600 to 1.041 predicted) and fails outside 0.5 to 1.2. ``tapcal check timer`` holds K_i, gm_t and their product against ngspice at every CI corner, which give 0.597 to 1.068, and six seeds of the kit's mismatch at ss_hot and ff_cold within 0.5 to 1.2 (0.564 to 1.084, the loop cells' page). The loop model raises ``ready`` at cycle 5 or 6 from the preset at every CI corner. The ``cal`` bench brings ``ready_cycles`` at ss_hot.
   * - DR9
     - At the low end of the tuning range 0.73 µA for 1.6 µs into 2.0 to 2.26 pF reaches only 0.52 to 0.66 V. That is short of 0.81 V (90% of FS), so the INL measure failed.
     - minor
     - Each ramp in the ``ramp`` bench runs until it passes 90% of FS, which takes 2.6 µs at the low end. Once the bench holds the timer it drives ``run_s`` itself for 2.9 µs (DR24).
     - Covered now by ``ramp_inl`` at every CI corner after extraction.
   * - DR10
     - With a tuning floor of 0.65 and ``ibias`` 20% low, the floor becomes 0.52. That is below the 0.56 a half-size master needs at high capacitance, so the planted fault could be trimmed out.
     - minor
     - The range is 0.72 to 1.45 of the nominal current. At nominal ``ibias`` it covers the CI corners and leaves the half-size capacitor outside. With ``ibias`` 20% low the loop does not calibrate at ss_cold and ss_hot (failing), and a half-size master falls inside the range there. The shared source bounds it by construction, with a fixed stack at 0.72 and a trim device that adds up to 0.73.
     - Partly covered now. ``tapcal size timer`` reports the trim range at each CI corner with ``ibias`` at 0.8, 1.0 and 1.2 times its value and fails when a range misses the corner's calibrated ratio or holds half of it (floors 0.563 to 0.580 at 0.8, ceilings 1.138 to 1.166). ``tapcal check timer`` holds the trim cell's current at five control voltages within 6% of the prediction. The ``ramp`` bench runs at both ends of the range.
   * - DR11
     - The shaper's 50% delay is 232 ns, which is 14.5% of FS and not above 15% as the plan said. A 1.8 mV pedestal adds 3.2 ns, or 1.4% of that reading.
     - minor
     - ``delaytest`` subtracted a zero-length slave reading. DR21 found that reading unusable near 0 V, so the delay is now converted from two slave readings of 2 and 8 clocks.
     - The shaper and ``delaytest`` bring ``delay50_error``.
   * - DR12
     - With a 20 MΩ feedback resistor, 4kT/R_f alone gives 173 e at 27 C with CR-RC shaping, and the input pair's flicker noise adds at least 63 e. The total comes to about 215 e, which meets the 300 e row but not the 200 e goal.
     - minor
     - Tapcal sizes R_f and the input pair together. The 200 e goal needs about 80 MΩ.
     - The shaper brings ``shaper_enc`` and a Tapcal ENC prediction compared with ``.noise``.
   * - DR13
     - A mirror of 859 µm² at gm/ID 5.3 needs L near 59 µm. At ss and -40 C it leaves 0.27 V at the mirror input from 1.8 V, and only 0.09 V from 1.62 V.
     - minor
     - The mirror gave way to the shared source after DR18. The source's stack and cascode keep at least 50 mV of saturation margin at ss, -40 C, 1.62 V and 1.45 times nominal current, and so does every device of the bias generators.
     - Covered now for the source and the loop cells' bias. ``tapcal check timer`` holds the saturation margin of every NMOS mirror output of ``trim`` and ``integrator`` at ss, -40 C and 1.62 V at 50 mV or more (116 mV at least, each within 30 mV of its prediction), besides the source's devices.
   * - DR14
     - About 40 ngspice processes, 24 of them 50 µs transients, fit in 45 minutes on 8 cores only if one extracted ``cal`` run takes less than about 8 minutes. Nothing measured that time.
     - minor
     - CI prints the time of each stage, and the first channel run and the first timer run are timed. A later CI machine may have only 2 cores, so one extracted ``cal`` run must now take under 3.5 minutes.
     - Covered now by the stage times that ``.ci/run`` prints and by one extracted ``ramp`` run (4 s). ``.ci/run`` on two cores (under ``taskset -c 0,1``) at commit 9534401 took 354 s in all: device tables 79 s, Verilator model 15 s, Tcl tests 150 s, ``tapcal check timer`` 73 s, layout 3 s and ``signoff run`` 30 s. The time of the first extracted ``cal`` run comes with the timer.

Second review
-------------

The second review read the plan and the specification again and simulated nothing.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 26 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR15
     - A master ends at 0.99 V, 10% high. Until clock 18.5 the far side of the sense switch sits at ``vref``, so the gm stage sees no error. The rising edge of ``sample`` closed the switch and strobed the latches at once, so ``above`` and ``below`` both read 0, and after two such cycles ``ready`` rose on an uncalibrated loop. The falling edge of ``sample`` was not defined.
     - serious
     - The sense switch closes at clock 18.5, the latches are strobed on the rising edge of ``integr`` (clock 19), and ``sample`` falls at clock 20.5, after ``integr`` and before ``rst_m`` (the architecture, sections Ports of timer and One master cycle).
     - The controller's Icarus testbench (test ``controller-icarus-1``) holds ``sample`` rising at clock 18.5, the strobe at clock 19 and ``sample`` falling at clock 20.5 in every cycle. The co-simulation test ``loop-cosim-3`` holds the master 10% high around the controller's Verilator model, and ``ready`` never rises in 22 cycles (the controller's document, section Model against co-simulation). The ``cal`` bench brings the same case at transistor level.
   * - DR16
     - Any load on ``vout_s`` changes the slave slope, and the loop cannot correct it because it sees only the master. A load of 50 fF gives 1 - 2.00/2.05 = 2.4%, and a discharged 0.5 pF sampler connected after the stop edge takes 20% off the reading. On the landed channel at tt, ``tests/cases/vout_load.sp`` measures 2.44% for 50 fF on the bare slave ramp node.
     - serious
     - ``buffer_s`` drives ``vout_s``, which may carry at most 1 pF and settles to 0.05% of FS 500 ns after the stop edge. A twin ``buffer_m`` loads the master ramp node alike, and the master is still sensed on its bare node. The benches put 1 pF on ``vout_s``.
     - Open. ``buffer_s`` and ``buffer_m`` exist and pass drc, lvs and pex in ``signoff run``. The test ``review-case2-load`` now runs ``core`` with both buffers and puts 0 and 1 pF on ``vout_s``, and it must read slopes within 0.05%. It reads 3.1% at tt and stays a listed miss, because the buffer saturates while the slave is held in reset and recovers too late (the buffers' page, section Start-up from reset). The sign-off row ``slope_error_loaded`` stays pending until the ``cal`` bench exists.
   * - DR17
     - The slope was measured only at cycle 20, so a ``ready`` that came too early passed every binding row. With both window latches stuck low, g = 0.35 and a 10% start error, ``ready`` rises at cycle 2 with 4.2% of error left, and the loop has long settled by the measure.
     - serious
     - The ``cal`` bench also ramps the slave in the first cycle after ``ready`` and prints as ``slope_error_pct`` the error of larger magnitude. When ``ready`` never rises only the cycle-21 ramp counts. Since DR26 the measure cycle follows ``ready`` directly.
     - The ``cal`` bench brings ``slope_error``, and the planted fault ``ready_early`` must fail it.

Measurements of the first ramp channel
--------------------------------------

The first landed ramp channel was measured with a 24-sample kit Monte Carlo, at corners outside CI and at both supply ends.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 26 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR18
     - The master and slave channels ran from one bias, each with its own source stack of 1,700 µm². 24 kit Monte Carlo samples at tt gave a slope-ratio sigma of 0.18% at nominal current (0.155% at 1.45 times), which is 0.54% at three sigma against the 0.30% budgeted. The worst case went from 0.58% to about 0.8%. The common gate of both stacks and the mirror input also carried about 25 pF, which the plan meant to settle with a buffer.
     - serious
     - One shared source is steered into either capacitor, and the slave ramps only in measure cycles. Only the two capacitors must then match (0.063% at three sigma). The worst case fell to 0.47%, and is 0.53% since DR25.
     - Covered now by ``tapcal check timer``. A kit Monte Carlo of the master ramp followed by the slave ramp on the shared source (24 fixed seeds, tt) gave a sigma of 0.0202% against 0.0221% predicted from the MiM mismatch and the switch terms, within the factor of 1.5 allowed (commit a50054d). The ``cal`` bench brings ``slope_error_mismatch``.

Reviews of later changes
------------------------

Each later change of the plan was read by a reviewer who had no part in it, with small ngspice runs where a number was quick to get.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 26 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR19
     - Three 1,700 µm² stacks put 25.5 pF on the mirror gate (ngspice ``.ac``, tt). Settling to 0.05% in 400 ns needs 485 µS. That is at least 21.6 µA at 125 C in the kindest single-pole case and about 43 µA for 60 degrees of phase margin, against a 15 µA goal and a 50 µA limit.
     - serious
     - The shared source (DR18) keeps the large fixed stack's gate static. Only a small trim device's gate moves, within the six clocks from the fall of ``integr`` to the next ramp, and Tapcal's loop model includes that pole.
     - Partly covered now. Only the trim device's gate moves, and the trim cell's path settles in 104 to 286 ns (``step_settle`` rows). The NMOS mirror is kept at 4 um because its gate, shared by every sink, took over 700 ns to recover from the pair's step at 8 um. The ``cal`` bench brings ``idd_ua`` and the loop model's agreement with the transistor-level run.
   * - DR20
     - A buffer with a 95 ns time constant on 1 pF met the 500 ns settling rule but lagged the ramp by 53 mV (78 mV at 1.45 times nominal), and still by 4 to 6 mV at the 10% point. The fit then read -0.21% at nominal. At 1.45 times nominal it read -0.70% slope with 0.73% FS INL, which fails ``ramp_inl``.
     - serious
     - The time constant is at most 40 ns with 1 pF at the slowest corner (about -0.03% slope and 0.07% FS INL). That needs about 25 µS, some 2 µA per buffer.
     - Partly covered. ``tapcal check timer`` reads the lag from the loop gain's slope in ``.ac`` with 1 pF, holds it at 40 ns or less at every CI corner (27.3 to 33.2 ns, worst at ss_hot) and beside its prediction C_c / gm_1, and the test ``buffer-lag-1`` holds it within 10% of the lag behind a ramp in a transient. The ``ramp`` bench does not run through the buffer yet. The buffer saturates while the slave is held at 0 V in reset, and its recovery of about 220 ns puts the output 0.1 V behind at the fit window's start, an INL of 11.8% of full scale at tt (test ``buffer-ramp-1``, a listed miss). The plan's 40 ns assumed a linear start, which a follower whose output stage must reach 0 V does not have.
   * - DR21
     - A five-transistor follower (lvt PMOS pair, NMOS mirror) sat 37 to 50 mV high at 0 V input at five corners, and 11 to 14 mV high at 0.13 V. A delay converted against a zero-length reading then read 181 ns for 232 ns (-22%), and -29% at ff 125 C.
     - serious
     - The delay is converted from two non-zero readings (2 and 8 clocks). The buffer's error stays within ±0.2 mV of its mid-scale value from 0.09 to 0.9 V at every corner with 1 pF.
     - Covered for the buffer. ``tapcal check timer`` sweeps ``buffer_s`` with 1 pF in ``.dc`` at every CI corner and holds its error within 0.2 mV of its mid-scale value from 0.09 to 0.9 V (12 uV at most), at 0.05 V (29 uV at most), and at 1.0 V at ss, -40 C and 1.62 V (-16 uV). The shaper and ``delaytest`` bring ``delay50_error`` at ss_hot.
   * - DR22
     - A minimum-length off PMOS with 0.9 V across it leaked 6.4 nA at ff 125 C (1.8 pA at L = 0.5 µm). On 1 pF of offset storage held from clock 2 to clock 20 that is 11.5 mV of droop, a 1.28% slope error at the ff 125 C crossing, and 0.52 mV at ss_hot. The window shares the offset, so ``ready`` still rises.
     - serious
     - The rule for ``vctrl`` (L of 0.5 µm or more, or a held T-switch) also covers the auto-zero storage. Its droop of at most 0.1 mV is a line of the systematic budget.
     - Partly covered now. The offset store ``vaz`` is touched only by 0.5 um switches, and ``tapcal check timer`` holds its drift from clock 2 to clock 20 after an auto-zero, at the stage's input, under 0.1 mV at every CI corner and at ff and 125 C (``benches/hold.sp``, under 0.1 uV). The crossings run brings ``slope_error`` at the ff 125 C crossing.
   * - DR23
     - With ``half_size_mim`` the trim sits at its floor and the slave ramps at 0.405 V/µs. A 16-clock measure ramp stops at 0.648 V and never crosses 90% of FS, so the 10 to 90% fit fails and the run is void, as in DR3. At ss with the capacitor high (36% slow) the ramp reaches only 0.58 V.
     - serious
     - ``slope_error`` fits ``vout_s`` over a fixed time window, 0.16 to 1.44 µs after the start edge, so every slope gives a figure.
     - The ``cal`` bench brings ``half_size_mim``, which must print about -28% at tt and fail ``slope_error``.
   * - DR24
     - At 0.72 times nominal the extracted slope is 0.38 V/µs at tt and 0.34 V/µs at ss_hot, so even the whole 20-clock slot ends at 0.68 to 0.76 V. At 16 clocks even the nominal ramp falls short at ss. The ``ramp_inl`` measures fail.
     - serious
     - The ``ramp`` bench forces ``vctrl`` and drives ``run_s`` itself for 2.9 µs. The slot bounds only the benches that the controller drives.
     - The ``ramp`` bench at ss_cold and 0.72 times nominal, which runs in CI now and keeps driving ``run_s`` itself once it holds the timer.
   * - DR25
     - ``ready`` needs the window to hold for consecutive cycles, and with two such cycles the slave of the next cycle carries (1 - g)²·delta. At g = 0.35 and delta = 5.4 mV that is 2.28 mV (0.25%) against the 0.05% budgeted, so the worst case rose to about 0.67%.
     - serious
     - g is held between 0.5 and 1.2 (constant-gm bias, or the error sampled on a capacitor), and ``ready`` needs three flag-free cycles. The budget line is (1 - g)³·delta, at most 0.68 mV (0.075%), and the worst case is 0.53%.
     - Partly covered now. ``tapcal converge`` prints the slave's error in the measure cycle after ``ready`` beside the budget line, and ``tapcal size timer`` holds g over the used range within 0.5 to 1.2 at every CI corner. The ``cal`` bench brings a run at ss_hot with delta at +3 sigma.
   * - DR26
     - A ``window_stuck`` fault leaves 28%·(1 - g)^n after n updates. With two cycles it fails the row only for g between about 0.4 and 0.8 and passes at g = 0.85. With a measure that lands one cycle late it passes at g = 0.7 as well.
     - serious
     - The fault is ``ready_early``, a controller that raises ``ready`` after the first update while the gm stage still slews. ``ready`` is updated at clock 20 and a ``measure`` request is taken at the next clock 0, so the measure cycle is the one right after ``ready``.
     - Partly covered now. The controller's Icarus testbench holds a ``measure`` raised on ``ready`` to the very next cycle (``rst_s`` four clocks and ``slot`` six clocks after ``ready``). ``tapcal converge`` prints the fault's slope error, -17.4% with its defaults, checked against a hand calculation in ``loop-hand-5``. The ``[[fault]]`` entry ``ready_early`` and the error per corner come with the ``cal`` bench.

The same reviews raised some smaller points, and each is now in the plan:

* One extra held cycle adds g times the settled error (0.04%), which is now a line of the systematic budget.
* A small trim device adds flicker noise comparable to the fixed stack's, and the ``noise`` row carries it.
* The pedestal line bounds the master's net start and stop edge error, because the slave's fit sees neither edge.
* The two buffers need 7 to 8 µA together, which leaves the 15 µA supply goal no margin.
* When ``ready`` rose in the last cycles of the ``cal`` bench no measure cycle followed it. The bench now counts only the final ramp in that case and runs 22 cycles (52.8 µs).
* Six clocks, not four, lie between the fall of ``integr`` and the next ramp.
* The input capacitance of the loaded and the unloaded buffer differed by 0.15 fC of ramp charge at tt (0.008%), inside its budget line.

Review of the landed ramp core
------------------------------

The landed core was run outside the project's CI at commit 447cb2f, with 24 fresh seeds of the kit's mismatch at tt on the schematic and the extracted core, at the bench's step and at a tenth of it.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 26 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR27
     - ``core_ramp.sp`` ran at a 2 ns step against 5 ns edges and had not converged. On the extracted core the sigma of master against slave was 0.047% at 2 ns and 0.025% at 0.2 ns, and seed 20261223 read +0.127% at 2 ns against +0.066% at 0.2 ns, past the 0.1% of DR1.
     - serious
     - Every transient bench runs at a step and reltol where a quarter of the step and a tenth of reltol move no figure by more than a tenth of its tolerance. The core and ramp benches run at 2 ns with reltol 1e-5, and the controller's co-simulation at 1 ns with its digital clock.
     - The tests ``converged-core-1``, ``converged-ramp-1``, ``converged-load-1`` and ``loop-cosim-4`` in every test run, and the step study in the ramp core's datasheet, section Step and tolerances. The converged ramp bench moved the pedestal by up to 0.5 mV, so the pedestal prediction gained the slave switch's gate overlap and the delay of its drive, and holds within 0.22 mV again.
   * - DR28
     - On the schematic at the converged step the mismatch beyond the two capacitors was 0.013 to 0.018% (sigma), against about 0.007% predicted. One extracted sample held the cascode drain 9.5 mV apart between the two ramps.
     - serious
     - The prediction carries each part that differs between the ramps, from the kit's matching constants and the device tables: the cascode drain's capacitance times the steering switch's threshold, the discharge switch's half channel, and the thresholds of the input devices of each ramp's NAND, which move its edges along the bench's 5 ns input edge. The NAND's NMOS gives the largest part, because the kit scales an NMOS threshold shift by 4.1 at 0.42 / 0.15 um. In a run outside CI with ideal capacitors in place of the MiM, 32 seeds (20261220 to 20261251) gave 0.014% (master first) and 0.020% (slave first) for the rest, against 0.014% predicted.
     - ``tapcal check timer`` in CI holds each part's sensitivity against a run with that device's gate moved by 20 mV (``threshold`` rows, a factor of 1.5) and the total against the Monte Carlo, and ``check-mismatch-2`` and ``-3`` hold the parts against hand values. The own sign-off rows ``master_slave_mismatch`` and ``slave_master_mismatch`` hold 12 samples of the extracted core within 0.1% in either order.
   * - DR29
     - 24 fresh seeds gave 0.0115% against a prediction of 0.0221%, while the capacitor draws of the same runs gave 0.0118%. A sigma from 24 samples spreads about 15%, so a band of a factor of 1.5 fails a correct design by chance.
     - serious
     - The Monte Carlo runs 32 seeds with both cores of each counting, 64 samples pooled about each order's mean (62 degrees of freedom). The band of 0.715 to 1.304 of the prediction holds a correct one with odds of 0.999 and passes one off by a factor of 2 with odds under 1 in 10,000.
     - The ``sigma`` row of ``tapcal check timer`` in CI, and ``check-band-1`` and ``check-pooled-1``. The reasoning is in the ramp core's datasheet, section Master against slave.

Design review
=============

The timer plan was reviewed before any design work by reviewers who had only the requirements and the plan. Every finding came with a failing case worked through the plan's own numbers, and the plan was changed as each row below says.

The last column names the test or run that covers a finding. The ramp channel (``channel_m``, ``channel_s``, the ``ramp`` bench and ``tapcal check channel``) is the first part built, so most rows name the later part that will bring their test: the noise bench, the controller and loop model, the timer (trim, integrator, window, ``cal`` bench and faults), or the shaper and ``delaytest``.

First review
------------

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
     - A sense switch connects ``vout_m`` only after the stop edge, and its far side is held at ``vref`` during the ramp. Both channels carry the switch and are drawn as mirror copies with equal routing.
     - Partly covered now. Both channels already carry the sense switch and are drawn by one generator as mirror copies. The ``slope_error`` row at every corner and a ``tapcal check`` line that holds master and slave ramp charge within 0.1% come with the timer.
   * - DR2
     - A matched mirror of about 490 µm² per device put some 8 pF on a gate driven by 4.5 µS, giving a time constant near 1.8 µs. The next ramp started 200 ns after ``integr`` and saw 41% of the update. A loop model then gave ``ready`` at cycle 11 instead of 4 for g = 0.8, and at cycle 19 for g = 1.6.
     - serious
     - The mirror gate is driven from a buffer, four idle clocks follow ``integr`` (a 24-clock cycle), and Tapcal's loop model includes the mirror pole.
     - The controller and loop model bring the model with the mirror pole and its agreement with the transistor-level run within one cycle. The timer brings ``ready_cycles`` at every corner and a ``.tran`` check that the mirror gate settles to 0.05% in 400 ns.
   * - DR3
     - With C_m halved to 1.0 pF the trim rests at its floor, the master ends near 1.2 V with ``above`` set in every cycle, and ``ready`` never rises. The slope ramp waited for ``ready``, so its measure failed and the run was void, which sign-off counts as no catch. A shared ``channel`` cell would also have halved the slave.
     - serious
     - The ``cal`` bench starts the slave ramp at cycle 20 whether or not ``ready`` has risen, and prints ``ready_cycles`` = 22 when it never rises. ``c_master`` and ``c_slave`` are separate sizes. The fault's build reruns netlist and layout but not sizing.
     - The timer brings the ``[[fault]]`` entry ``half_size_mim``, which must fail ``spec:slope_error`` (about -28% at tt).
   * - DR4
     - The loop settles at the gm stage's zero, which the old bounds let sit 3.5 mV from ``vref``, while a window edge could be as close as 2.0 mV. With a gm offset of +2.5 mV and the upper latch 1.2 mV low, ``above`` is set in every cycle and ``ready`` never rises. The chance of this is about 4% in each 12-sample set, and nearer the edge noise makes ``ready`` chatter.
     - serious
     - The window latches read the gm stage's own output against ±gm_e·delta, and the gm stage is auto-zeroed during ``rst_m``. The settled error plus 4 sigma of master noise must stay below the lowest delta.
     - The timer brings ``ready_cycles_mismatch`` and a case in ``tests/cases/`` that adds a +3 sigma gm offset in the bench and must still see ``ready``.
   * - DR5
     - A minimum-length PMOS on ``vctrl`` leaks 2.2 nA when off at ff and 125 C. Leakage acts like injection, so the settled error grows to about 20 mV (2.2% of slope, outside the window) at the ff 125 C crossing and to about 1.2 mV at ss_hot.
     - serious
     - No minimum-length device touches ``vctrl``. Injection and leakage together leave at most 0.3 mV of settled error at every corner and crossing.
     - The timer brings a ``tapcal check`` ``.op`` leakage line at ff and 125 C. The crossings run covers the rest.
   * - DR6
     - The old slope-error table added up to 1.09%, over the specification's 1% limit, and even a root sum plus bounds gave 0.82% against the 0.5% goal. It also left out the MiM ratio term (0.063% rather than 0.05%), the loop residual at the measured cycle and the ``vctrl`` noise. With those the worst case was about 1.4%.
     - serious
     - Random terms are combined as a root sum and systematic terms are added. The mirror grows to about 1,700 µm² per device, the gm stage is auto-zeroed and the pedestal bound drops to 0.6 mV. The worst case is now 0.58% (the architecture, section Error budgets).
     - The timer brings ``slope_error_mismatch`` (12 samples) and Tapcal's budget report compared with the spread of the samples.
   * - DR7
     - The loop returns the master's end-point noise to the slave with a variance weight of g / (2 - g), which is 2 at g = 1.6. The noise sampled on C_int is the gm stage's and not kT/C_int. At g = 1.6 the output noise came to about 0.55 mV, where the old formula gave 0.26 mV.
     - serious
     - The noise bench uses the closed-loop variance with every sigma taken from ``.noise``, and g is kept at 1.2 or below.
     - The noise part brings ``noise`` at every corner and one transient run with ``trnoise`` sources compared with the formula.
   * - DR8
     - g scales as 1/(U_T² C²), so a g of 0.8 at tt falls to about 0.35 at ss_hot and ``ready`` takes 12 to 14 cycles there. The trim pair's slope drops further near the ends of its range.
     - minor
     - Both stages are degenerated or biased from a constant-gm cell, and g stays between 0.35 and 1.2 over the used part of the trim range.
     - The controller and loop model bring the per-corner g report of ``tapcal size``, together with the timer, which brings ``ready_cycles`` at ss_hot.
   * - DR9
     - At the low end of the tuning range 0.73 µA for 1.6 µs into 2.0 to 2.26 pF reaches only 0.52 to 0.66 V. That is short of 0.81 V (90% of FS), so the INL measure failed.
     - minor
     - Each ramp in the ``ramp`` bench runs until it passes 90% of FS, which takes 2.6 µs at the low end.
     - Covered now by ``ramp_inl`` at every CI corner after extraction.
   * - DR10
     - With a tuning floor of 0.65 and ``ibias`` 20% low, the floor becomes 0.52. That is below the 0.56 a half-size master needs at high capacitance, so the planted fault could be trimmed out.
     - minor
     - The range is 0.72 to 1.45 of the nominal current. It covers the corners with a ±20% bias spread and still leaves the half-size capacitor outside.
     - The timer brings the tuning-range report of ``tapcal size`` per corner, together with the trim.
   * - DR11
     - The shaper's 50% delay is 232 ns, which is 14.5% of FS and not above 15% as the plan said. A 1.8 mV pedestal adds 3.2 ns, or 1.4% of that reading.
     - minor
     - ``delaytest`` subtracts a zero-length slave reading before converting.
     - The shaper and ``delaytest`` bring ``delay50_error``.
   * - DR12
     - With a 20 MΩ feedback resistor, 4kT/R_f alone gives 173 e at 27 C with CR-RC shaping, and the input pair's flicker noise adds at least 63 e. The total comes to about 215 e, which meets the 300 e row but not the 200 e goal.
     - minor
     - Tapcal sizes R_f and the input pair together. The 200 e goal needs about 80 MΩ.
     - The shaper brings ``shaper_enc`` and a Tapcal ENC prediction compared with ``.noise``.
   * - DR13
     - A mirror of 859 µm² at gm/ID 5.3 needs L near 59 µm. At ss and -40 C it leaves 0.27 V at the mirror input from 1.8 V, and only 0.09 V from 1.62 V.
     - minor
     - The mirror runs at gm/ID near 7.5 with about 1,700 µm² per device, and its input node keeps at least 0.35 V at ss, -40 C and 1.62 V.
     - The timer brings a ``tapcal check`` ``.op`` headroom line at ss, -40 C and 1.62 V.
   * - DR14
     - About 40 ngspice processes, 24 of them 50 µs transients, fit in 45 minutes on 8 cores only if one extracted ``cal`` run takes less than about 8 minutes. Nothing measured that time.
     - minor
     - CI prints the time of each stage, and the first channel run and the first timer run are timed.
     - Covered now by the stage times that ``.ci/run`` prints and the time of one extracted ``ramp`` run. The time of the first extracted ``cal`` run comes with the timer.

Second review
-------------

A second review read the plan and the specification again and simulated nothing. It found three cases. None of them is fixed in the circuits built so far, so the status column gives the rule that the later part must follow, and each rule also stands in the reason of its row in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 26 22

   * - Case
     - Failing case
     - Severity
     - Status
     - Covered by
   * - 1
     - The master ends 10% high. The sense switch closes and the window latches are strobed on the same rising edge of ``sample``, before the gm stage has responded, so ``above`` and ``below`` both read 0 and ``ready`` can rise on an uncalibrated loop. The falling edge of ``sample`` was not defined at all.
     - serious
     - Not built yet. The controller and window must close the sense switch at clock 18.5 and strobe the latches on the rising edge of ``integr``. ``sample`` stays high until ``integr`` has fallen, and is low before ``rst_m``. This replaces the strobe on ``sample`` in the architecture, sections Ports of timer and One master cycle.
     - The controller's Icarus check of the phase edges, and a ``cal`` bench case with the master 10% high that must not raise ``ready``.
   * - 2
     - Any load on ``vout_s`` changes the slave slope, and the loop cannot correct it because it only sees the master. A load of 50 fF gives 1 - 2.00/2.05 = 2.4%, and a discharged 0.5 pF sampler connected after the stop edge takes 20% off the reading.
     - serious
     - Still open and listed. The shortest simulation held the case: ``tests/cases/vout_load.sp`` runs two slave channels at tt, one with 50 fF on ``vout``, and their slopes differ by 2.44% (the test ``review-case2-load``). The channel drawn now has no output buffer. With the timer we will design a buffer on ``vout_s``, an identical buffer input on the master ramp node and a specified maximum external load, and the ``cal``, ``ramp``, ``noise`` and ``delay`` benches will apply that load.
     - The row ``slope_error_loaded`` of ``signoff/timer.toml`` (``slope_error`` with 50 fF on ``vout_s``), pending under ``timer:spec:slope_error*`` until the ``cal`` bench and the buffer exist. The test ``review-case2-load`` stays in as a listed miss until then.
   * - 3
     - The slope row is measured at cycle 20, so a ``ready`` that comes too early passes every binding row. For example, with the window stuck low, g = 0.35 and a 10% start error, ``ready`` rises at cycle 2 with 4.2% error left, and the loop has long settled by cycle 20.
     - serious
     - Not built yet. The ``cal`` bench must also run a slave ramp in the first master cycle after ``ready`` rises, and print as ``slope_error_pct`` whichever of that ramp's error and the cycle-20 error is larger in magnitude. When ``ready`` never rises only the cycle-20 ramp counts.
     - ``slope_error`` in the timer's ``cal`` bench.

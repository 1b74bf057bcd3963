Controller and loop model
=========================

The controller ``timer_ctrl`` sequences the timer in cycles of 24 clocks of the 10 MHz ``clk``. In a calibration cycle it discharges the master, lets the shared current into it for exactly 16 clocks, closes the sense switch half a clock after the stop edge and lets the gm stage integrate the master's error onto ``vctrl`` for one clock. At clock 20 it counts the window flags that the timer latched on the rising edge of ``integr``, and ``ready`` follows from those counts. A cycle that finds ``measure`` high at clock 0 is a measure cycle instead. It discharges the slave and opens a 20-clock ``slot`` for it, while ``vctrl`` holds and the counts keep their state.

The controller is not part of the layout. It belongs to the ADC's digital test controller, and in our benches it is ``rtl/timer_ctrl.v`` run through ngspice's ``d_cosim`` as a Verilator model. Icarus runs its stand-alone testbench.

Ports
-----

===========  =========  ==================================================================
Pin          Direction  Function
===========  =========  ==================================================================
``clk``      input      10 MHz clock, every output changes on its rising edge except ``sample``
``rst_n``    input      asynchronous reset, low active. The first rising edge after its release begins clock 0
``measure``  input      read at clock 0, high makes the cycle a measure cycle
``above``    input      the master ended above ``vref + delta`` in the last strobe
``below``    input      the master ended below ``vref - delta`` in the last strobe
``preset``   output     high while ``rst_n`` is low, holds ``vctrl`` at its start value
``rst_m``    output     master discharge
``run_m``    output     shared current into the master capacitor
``sample``   output     master sense switch, changes on the falling edge of ``clk``
``integr``   output     error into the integrating capacitor, and the window strobe on its rising edge
``rst_s``    output     slave discharge
``slot``     output     the slave's measurement window
``ready``    output     the loop has calibrated
===========  =========  ==================================================================

Every port is a scalar, because ``d_cosim`` orders the bits of a vector port MSB first in the SPICE port list.

Cycle
-----

==========================  ======================================  ======================================
Clock                       Calibration cycle                       Measure cycle
==========================  ======================================  ======================================
0 and 1                     ``rst_m``                               ``rst_s``
2 to 17                     ``run_m``                               ``slot``
18.5 to 20.5                ``sample``                              ``slot``
19                          ``integr`` (within ``sample``)          ``slot``
20                          window counts and ``ready`` updated     ``slot``, counts unchanged
21                          none                                    ``slot``
22 and 23                   none                                    none
==========================  ======================================  ======================================

During reset ``rst_m`` and ``rst_s`` are high, so both capacitors are held discharged, and every other output but ``preset`` is low. ``ready`` rises at clock 20 of the third flag-free calibration cycle in a row and falls at clock 20 of the second calibration cycle in a row with a flag set. Both flags set at once count as outside. A reader that raises ``measure`` on ``ready`` gets the very next cycle, which is what the ``cal`` bench relies on (design review, DR26). A reader raises ``run_s`` at clock 3 at the earliest, one clock into ``slot``, for the reason that the ramp core's datasheet gives in section Sign-off figures. In the Icarus check an unknown ``above`` or ``below`` counts as outside and an unknown ``measure`` gives a calibration cycle. Verilator has only two states, so the model in ``d_cosim`` has no such case.

Loop model
----------

``tapcal converge`` runs the loop of the architecture one cycle at a time. The state is the current ratio that ``vctrl`` commands and the one that the trim path delivers. The commanded ratio is bounded to the trim cell's range (0.72 to 1.45 of nominal), and the delivered one follows it through a single pole. The master's end voltage is

    V_m = V_ped + vref / need * (mean delivered ratio over clocks 2 to 17)

where ``need`` is the ratio that calibrates the corner's capacitor. The error e = vref - V_m moves the master's next end voltage by slew * tanh(g * e / slew), which is g * e while the gm stage is linear and at most ``slew`` while it saturates. The update is spread over clock 19, and the pole then has the six clocks up to the next ramp to settle. A flag is set when |e| exceeds delta. The window counts follow the controller's rule above.

The model runs the ``cal`` bench's sequence: a measure cycle right after ``ready`` first rises and another as the last of 22 cycles. The slave's slope in a measure cycle is the least-squares fit of its ramp over 10 to 90% of the ramp time, which weighs the delivered current parabolically. A second run forces ``ready`` at the end of the first cycle, as the planted fault ``ready_early`` will, and gives the slope error of the measure cycle that follows.

==============  ========  =======================================================
Option          Default   Meaning
==============  ========  =======================================================
``-g``          0.75      loop gain K_i * K_r at the corner
``-slew``       0.1 V     largest step of the master's end voltage in one update
``-tau``        50 ns     time constant of the trim path, 0 for none
``-delta``      3.6 mV    window half-width
``-need``       1         current ratio that calibrates the ramp capacitor
``-start``      0.72      ratio that the preset commands
``-low``        0.72      bottom of the trim range
``-high``       1.45      top of the trim range
``-pedestal``   0 V       the master's pedestal
``-vref``       0.9 V     reference and full scale
``-tclk``       100 ns    clock period
``-cycles``     22        cycles in the run, measure cycles included
``-settle``     0.001     settling band, as a fraction of vref
==============  ========  =======================================================

It prints a line for every cycle and then these figures:

===========================  ==================================================================
Figure                       Meaning
===========================  ==================================================================
``contraction``              largest factor by which a small error shrinks in one cycle, from the linear map of one cycle around the calibrated point. It is |1 - g| without a pole, and the command fails when it reaches 1
``ready_cycles``             calibration cycles up to and including the one that raises ``ready``, 22 when it never rises
``settle_cycles``            first calibration cycle from which the master error stays within 0.1% of vref, 22 when it never does
``after_ready_error_pct``    slave slope error in the measure cycle right after ``ready``
``last_error_pct``           slave slope error in the last cycle
``slope_error_pct``          the larger in magnitude of the two
``residual_bound_pct``       the architecture's bound on the first, \|1 - g\|³ * delta / vref
``early_slope_error_pct``    the same figure with ``ready`` forced after the first cycle
===========================  ==================================================================

With the defaults the loop slews for four cycles from the preset (252 mV of error, 28% slow), enters the window in cycle 6 and raises ``ready`` at cycle 8. The slave of cycle 9 is 0.0026% slow, under the bound of 0.0063%, while a ``ready`` forced after the first cycle leaves it 17.4% slow.

Checks
------

The Icarus testbench ``rtl/timer_ctrl_tb.v`` works out from each cycle's start the time of every edge that each output must have, and holds every edge to the picosecond. It runs calibration and measure cycles in mixed order, scripted window sequences that raise and drop ``ready``, a reader that raises ``measure`` on ``ready``, resets at eight points of a cycle, and unknown inputs. Its inputs are driven to their wrong values outside the clock in which they are read, so a read on the wrong edge fails. It makes 1,017 checks, and the Tcl test ``controller-icarus-1`` runs it. Eighteen deliberate errors of the controller were tried on scratch copies while it was written, and each made it fail.

The co-simulation deck ``tests/cases/loop_cosim.sp`` closes a behavioural loop around the Verilator model, with ideal elements. The master and slave are current sources into ideal capacitors, the trim path is a bounded linear command followed by an RC pole, and the gm stage sees the sensed error through an RC that settles to 0.1% within a quarter clock and drives the integrator through a tanh. The window latches are ``d_dff`` cells clocked by ``integr``. A small reader raises ``measure`` once after ``ready`` and in the last cycle, as the ``cal`` bench will. The deck sets the gm stage, its largest current and the trim slope from the same g, slew, delta, tau and need that the model takes.

Note that the clock comes from a ``d_osc`` and not from an analog pulse through ``adc_bridge``. Through the bridge the controller's edges moved by up to 0.2 ns with the analog step, which is 0.15 mV on the master, while ``d_osc`` keeps them within 10 ps. The outputs switch in 10 ps for the same reason.

Model against co-simulation
---------------------------

The figures below come from the runs of the tests ``loop-cosim-1`` to ``loop-cosim-4`` in ``make test`` (run folders ``build/runs/case_loop_*``) and from ``tapcal converge`` with the same settings, at commit 06bc63d.

=======================================  =================  =================  ============================  ============================
Settings                                 ``ready_cycles``   ``settle_cycles``  slave after ``ready`` (%)     ``early_slope_error_pct``
                                         model / deck       model / deck       model / deck                  model
=======================================  =================  =================  ============================  ============================
g 0.5, slew 0.1 V, tau 50 ns, need 1     10 / 10            10 / 10            -0.04739 / -0.04744           -18.54
g 0.75, slew 0.1 V, tau 50 ns, need 1    8 / 8              7 / 7              -0.00264 / -0.00268           -17.38
g 1.2, slew 0.05 V, tau 80 ns, need 1.12 10 / 10            9 / 9              -0.00166 / -0.00169           -30.16
=======================================  =================  =================  ============================  ============================

Every cycle count agrees, and every master error of the three runs lies within 1.3 uV of the model's. For g = 0.75 the errors of the first eight cycles were:

======  ==============  ==============
Cycle   model (mV)      deck (mV)
======  ==============  ==============
1       252.0000        252.0003
2       156.4627        156.4630
3       73.9245         73.9250
4       23.5409         23.5414
5       6.0664          6.0668
6       1.5197          1.5201
7       0.3800          0.3803
8       0.0950          0.0953
======  ==============  ==============

``loop-cosim-2`` holds every master error within 20 uV plus 0.1% of its value and every slave figure within 0.004%. The deck's loop carries 1 to 3 uV of numerical noise from one step setting to another, about 3e-4% on a slave slope, so only the g = 0.5 run's residual of 0.047% is resolved well enough to catch a model off by a factor of 2. ``loop-cosim-4`` reruns the g = 0.75 deck at a quarter of its 1 ns step with reltol tightened from 1e-3 to 1e-4, and no figure moves by more than a tenth of those tolerances.

With the master held 10% high (``loop-cosim-3``, design review DR15) every calibration cycle ends at 0.99 V, ``above`` is latched every time and ``ready`` never rises in the 22 cycles.

What is not covered yet
-----------------------

The model and the deck share the architecture's equations, so the deck checks the model's arithmetic and the controller's timing, not the circuit. The transistor-level loop comes with the trim path, the integrator and the window, and the ``cal`` bench then holds Tapcal's cycle prediction against it within one cycle at every corner (design review, DR2). The trim characteristic is linear between its bounds in both, where the trim cell's pair will bend near the ends of its range. The convergence study against the paper's 12 iterations and the planted fault ``ready_early`` come with the ``cal`` bench and stay in ``signoff/pending``.

Ramp core
=========

The ramp core is the analog timer of "Built-In Self Test for Pipeline ADC's" (section 3.1, figure 2), with one change. In the paper the master and the slave have current sources of their own. Here one cascoded PMOS source (``source``) is steered into the master capacitor (``ramp_m``), the slave capacitor (``ramp_s``) or a dump node, so both ramps are made by the same current and only the two MiM capacitors have to match. ``core`` places the three cells side by side, with ``ramp_m`` drawn as the mirror copy of ``ramp_s``.

Circuit
-------

The fixed stack (``XP1a``, ``XP1b``, two long PMOS devices in series) carries 0.72 times the nominal 1.125 uA from a static gate ``vbp``. The trim output device, drawn as two fingers ``XP2a`` and ``XP2b``, sits in parallel with it and carries 0 to 0.73 times nominal from ``vbt``, which is the only gate that moves from cycle to cycle. One cascode ``XP3`` (gate ``vbc``) sits over both.

Three equal steering switches (``XP4`` to ``vout_m``, ``XP5`` to ``vout_s``, ``XP6`` to ``vdump``) share the cascode drain. Each ramp switch is driven by a two-input NAND. The master's has its second input tied high and the slave's is blocked by ``run_m``, so the two drivers are alike and ``run_m`` wins when both runs are high. The dump switch is driven by a NAND of the two ramp switch gates, so it opens only after a ramp switch has closed and closes only after both have opened. The conducting switch has its gate at ground, so it holds the cascode drain one PMOS source-gate voltage above ground whichever node it feeds, and the drain barely moves at an edge.

Each ramp cell holds its 2 pF ``cap_mim_m3_1`` capacitor, an NMOS discharge switch (``XN1``) and a transmission-gate sense switch (``XN2``, ``XP1``) to ``vsense``. The master's sense switch connects the ramp to the integrator after the stop edge. The slave carries the same switch, held open in ``core``, so that both ramp nodes see the same junctions.

For now ``vbp``, ``vbt`` and ``vbc`` are pins. The benches make them with ``benches/source_bias.sp`` from currents through diode-connected copies of the fixed stack and the trim device, and through a long diode at the fixed current for the cascode gate, so ``vbc`` is static like ``vbp``.

Ports
-----

============  =========  ==========================================================
Pin           Direction  Function
============  =========  ==========================================================
``vdd``       supply     1.8 V
``vss``       supply     ground, substrate and capacitor bottom plates
``vbp``       input      gate of the fixed stack, static
``vbt``       input      gate of the trim output device
``vbc``       input      cascode gate, static
``run_m``     input      current into the master capacitor while high, wins over ``run_s``
``run_s``     input      current into the slave capacitor while high and ``run_m`` is low
``rst_m``     input      discharges the master capacitor while high
``rst_s``     input      discharges the slave capacitor while high
``sample``    input      closes the master's sense switch while high
``vout_m``    output     the master ramp
``vout_s``    output     the slave ramp
``vsense``    output     far side of the sense switches
``vdump``     input      dump node, held near mid-scale
============  =========  ==========================================================

``source`` has the pins ``vdd``, ``vss``, ``vbp``, ``vbt``, ``vbc``, ``run_m``, ``run_s``, ``vout_m``, ``vout_s`` and ``vdump``. ``ramp_m`` and ``ramp_s`` have ``vdd``, ``vss``, ``rst``, ``sample``, ``vout`` and ``vsense``.

Sizes
-----

``tapcal size timer`` writes ``design/timer/sizes.tcl`` from ``design/timer/spec.tcl`` and the device tables. The source is sized for noise and headroom, not for matching, because master and slave share it.

The headroom corner is ss at -40 C and 1.62 V, at 1.45 times the nominal current. There the conducting steering switch holds the cascode drain at 1.26 V (the plan estimated 1.17 V), which leaves 0.36 V for the source devices and the cascode. The cascode runs at gm/ID 18. The fixed stack and the trim device get the rest, less a margin of 65 mV for each, and run at the lowest gm/ID that this allows, because the current noise grows with gm/ID. The 65 mV are the 50 mV that every device must keep plus 15 mV for the prediction. The steering switches stay at 1 um, because the kit's models are binned in width and a 2 um switch sat 26 mV away from its prediction.

The trim device is 4 um long, so that its gate settles within the six clocks between the fall of ``integr`` and the next ramp (design review, DR2 and DR19). At 20 um, as first sized for noise, the gate of the trim device and its diode copy took more than 1 us to settle to 0.05% after a step across the calibrating range. At 4 um it costs 0.004 mV of predicted noise at full scale. The device is drawn as two fingers, one in each flank of ``source``, and the kit's models are binned in width, so the template and every copy in the benches use the same two fingers, and Tapcal reads them from the table nearest the finger's width. The device tables hold widths of 1, 3 and 10 um, and the sizing reads each device again from the table nearest the width it gives.

===============================  =======================  ==================================================
Device                           W / L (um)               Sized for
===============================  =======================  ==================================================
fixed stack ``XP1a``, ``XP1b``   27.67 / 20, two          65 mV of margin at the headroom corner, least noise
trim device ``XP2a``, ``XP2b``   two fingers of 1.70 / 4  the same at 0.73 times nominal, short to settle
cascode ``XP3``                  5.50 / 1                 gm/ID 18 at 1.45 times nominal
steering ``XP4`` to ``XP6``      1 / 0.5
discharge ``XN1``                1 / 0.5                  five time constants in a fifth of ``rst``
sense ``XN2``, ``XP1``           4 and 0.42 / 0.5         returns the integrator's transfer to the master
logic                            0.42 and 0.84 / 0.15
capacitor ``XC1``                31.47 x 31.47            2.0 pF at the nominal corner
bench cascode diode              4.07 / 20                holds the source devices at their margin
===============================  =======================  ==================================================

Predictions against simulation
------------------------------

``tapcal check timer`` puts each prediction beside ngspice on the schematic netlists at every CI corner and at the headroom corner, at 0.72, 1.0 and 1.45 times the nominal current. It exits non-zero when any figure lies outside its tolerance, and ``make test`` runs it, so a prediction that drifts fails CI. The table below gives the worst figure of each kind from ``tapcal check timer`` at commit c5e3703, as a fraction of its tolerance (1.0 would fail).

==========  ==============================================  ==================  ===========================
Kind        Figures                                         Tolerance           Worst
==========  ==============================================  ==================  ===========================
current     output current                                  3%                  0.11 (ss_hot, 0.72)
voltage     gate and node voltages                          40 mV               0.83 (ss_hot, 1.0, trim gate)
margin      saturation margins                              30 mV               0.44 (ss_hot, 0.72)
headroom    highest ramp with the cascode saturated         80 mV               0.09 (ff_cold, 0.72)
gm          cascode gm                                      20%                 0.13 (ff_cold, 0.72)
gds         cascode gds                                     factor 1.5          0.32 (ff_cold, 0.72)
slope       slope of the ramp                               3%                  0.09 (ss_hot, 0.72)
pedestal    ramp intercept at the start edge                0.3 mV              0.76 (headroom, 1.45)
noise       source noise at full scale                      20%                 0.32 (ff_cold, 0.72)
threshold   each switching part's threshold sensitivity     factor 1.5          0.41 (steering switch)
sigma       kit Monte Carlo of master against slave         0.715 to 1.304      0.65 (tt)
settle      trim gate after a step, bound                   600 ns              0.50 (ss_hot, down)
==========  ==============================================  ==================  ===========================

The nominal current comes out 2 to 3% under 1.125 uA, because the bench's diode copies run at a source-drain voltage near 1.3 V and the source at 0.2 V. The prediction carries this, and the loop trims it out in the timer. The trim gate is predicted about 33 mV low at every corner, because its 1.70 um fingers are read from the 1 um table.

``benches/trim_settle.sp`` steps the current through the trim device's diode copy across the range that calibrates the CI corners (0.16 to 0.40 times nominal above the fixed stack), up and down, and holds the time until its gate stays within 0.05% of the step under six clocks (600 ns). The gate settled in 131 to 168 ns after a step up and 226 to 299 ns after a step down at the CI corners. The source's output current has a slower tail than its gate, because the fixed stack's middle node answers the cascode's small move over microseconds. It is common to both ramps and to every cycle.

The pedestal is the ramp's value at the start edge of its run input, and three parts make it. The reset switch gives most of it, half its channel and its overlap as its gate falls, read with no voltage across the switch, where its gate capacitance is the triode one. The slave switch's gate falls across its drain overlap, which adds about -0.1 mV. The rest grows with the current, because the current arrives only when the switch's NAND has switched, some 0.1 to 0.5 ns after the input's 5 ns edge crosses half the supply, and the ramp starts that much late. Tapcal steps the NAND's output through the input edge with currents from the device tables to find that delay (``drive_delay``), and the test ``check-delay-1`` holds it within 0.06 ns of a simulation of the NAND at tt (0.24 ns predicted, 0.21 ns simulated). At 0.3 mV the tolerance is under half of every pedestal predicted (1.13 to 1.55 mV), so a prediction off by a factor of 2 fails (``check-factor2-2``).

The INL of the ramp is held under a bound of 0.01% FS, a tenth of the design goal. The figure printed beside it is the bow from the source's output conductance alone, 0.00004 to 0.0007% FS. The simulated INL is 0.0001 to 0.0004% FS.

Headroom
--------

At ss, -40 C and 1.62 V and 1.45 times the nominal current every device of the source stays saturated (``tapcal check timer`` at commit c5e3703).

==========================  =========  =========
Device                      Predicted  Simulated
==========================  =========  =========
fixed stack (lower device)  65 mV      57 mV
trim device                 65 mV      68 mV
cascode                     61 mV      65 mV
==========================  =========  =========

The stack's simulated margin is that of its lower device, which leaves saturation first. The prediction treats the stack as one device of twice the length.

Noise
-----

The source's own share of the slave's end-point noise at full scale is its current noise weighted by (T / C sinc(pi f T))^2 and integrated from 10 Hz to 1 GHz, with T = 1.6 us. ``benches/source_noise.sp`` holds the slave ramp at 0.9 V and takes each device's own noise from ``.noise``, so the bench's bias copies are left out. Tapcal predicts it from a noise table of every length and width in ``build/devices``. A series stack keeps the thermal floor of one device of the same gm and has a quarter of its flicker noise. The current is the one that calibrates each corner's capacitor. The figures come from ``tapcal check timer`` at commit c5e3703.

=========  =======  ===============  ===============
Corner     Current  Predicted (mV)   Simulated (mV)
=========  =======  ===============  ===============
tt         1.000    0.191            0.183
ss_hot     1.122    0.190            0.185
ff_cold    0.885    0.192            0.182
ss_cold    1.122    0.176            0.167
=========  =======  ===============  ===============

All lie under the 0.25 mV that the source may take, and ``tapcal size`` fails without writing when a prediction does not.

``tapcal check timer`` also puts the predicted density beside the simulated one at 100 Hz, 10 kHz and 100 kHz for each ratio and corner, with a tolerance of a factor of 1.5 either way. The prediction lies 8 to 24% above the simulation there (``tapcal check timer`` at commit 2a9e2d3). Above about 1 MHz the stack's middle node is shorted by its own capacitance, so the upper device's noise reaches the output in full, which the prediction leaves out. At 10 MHz the simulated density is 1.5 to 2.3 times the predicted one (read from the same runs). The weighting gives that band little weight, and the bench's figure with the reset (``vout_rms`` in the table of ``tapcal check``) lies 2 to 5% below its prediction at every corner and ratio.

The noise bench
~~~~~~~~~~~~~~~

``benches/noise.sp`` is the sign-off bench of the ``noise`` row. It holds the ramp node of ``source`` and ``ramp_s`` at 0.9 V and runs ``.noise`` of the current into it at 0.72, 1.0 and 1.45 times the nominal current. The bias copies stand in for the trim cell, so their lines are held by ideal 10 uF capacitors, and only the noise of ``source`` and ``ramp_s`` remains. An ``.ac`` run at 100 kHz reads the capacitance of the ramp node, wiring and switches included, and a behavioural source reads the temperature. The bench also prints T, the ramp time of 16 clocks that ``tapcal netlist`` writes into ``build/netlist/sizes.spice``. ``tapcal measure noise`` weights the current noise by (T / C sinc(pi f T))^2 from 10 Hz to 1 GHz and adds the reset's sqrt(kT/C). It holds every figure it reads to a physical range (1 fF to 1 uF, -200 to 500 C, densities from 0 to 1 per root hertz, T from 1 ps to 1 s) and fails with the file and line of one outside it.

This is the slave's own term (sigma_s) of the closed-loop formula in the plan. The master's noise that the loop feeds back, the gm stage's noise sampled on C_int and the noise of ``buffer_s`` come with the timer, so the own row ``noise_closed_loop`` (the same figure, held to a bench of the whole timer) stays pending until then.

The figures come from ``signoff run signoff/timer.toml`` in the CI run of commit c5e3703 (``.ci/run`` on a clean clone) on the extracted layout (``build/signoff/timer/spec/noise/CORNER/post.log``). C is the ramp node's capacitance as the bench reads it, and the total is the root sum of squares of the current and reset terms.

=======  =====  ======  ============  ==========  ==========
Corner   Ratio  C (pF)  Current (mV)  Reset (mV)  Total (mV)
=======  =====  ======  ============  ==========  ==========
tt       0.72   2.103   0.141         0.044       0.147
tt       1.0    2.103   0.178         0.044       0.183
tt       1.45   2.103   0.216         0.044       0.220
ss_hot   0.72   2.348   0.134         0.048       0.142
ss_hot   1.0    2.348   0.167         0.048       0.174
ss_hot   1.45   2.348   0.204         0.048       0.210
ff_cold  0.72   1.872   0.150         0.041       0.155
ff_cold  1.0    1.872   0.191         0.041       0.196
ff_cold  1.45   1.872   0.231         0.041       0.235
ss_cold  0.72   2.346   0.119         0.037       0.125
ss_cold  1.0    2.346   0.152         0.037       0.157
ss_cold  1.45   2.346   0.183         0.037       0.187
=======  =====  ======  ============  ==========  ==========

Every figure lies far under the specification's 1 mV and the design goal of 0.4 mV. The current noise is almost all thermal, because the fixed stack and the trim device have 20 um of length.

The weighting integral is checked once against a second simulation at tt, in ``tapcal/tests/trnoise.test``. The test fits S_w + K / f to the bench's spectrum at the nominal current from 10 Hz to 300 kHz and drives an ideal capacitor of the node's capacitance with ``trrandom`` sources of that spectrum (``tests/cases/noise_transient.sp``). The white part is a Gaussian source held over steps of TS = T / 64 with an rms of sqrt(S_w / (2 TS)). The 1/f part is a sum of five such sources, each through a first-order low-pass, with one corner a decade from 1 kHz to 10 MHz and a weight of 2 ln 10 / pi. This sum follows K / f within 6.1% from 5 kHz to 2 MHz. The same filtered currents also charge a second capacitor, which gives the 1/f part alone from the same draw. The transient runs 4,000 ramps of 1.6 us, and the end point of each ramp is the change of the capacitor voltage over it. The spread of the end points must lie within 15% of the weighted integral of the ``.noise`` spectrum and within 4 standard deviations (4.5%) of the weighted integral of the fit. The Allan variance of the 1/f part must lie within 4 standard deviations (9.5%) of that of the Lorentzian sum, which the test computes exactly from the held samples, 0.987 of 2 ln 2 K (T / C)^2. The seed is fixed with ``.option seed=7``, because ngspice 45 ignores ``set rndseed`` for these sources, and a second run of the deck must give the same end points to the last digit.

==============================  ==========================
S_w (fit)                       1.512e-25 A²/Hz
K (fit, corner near 155 Hz)     2.336e-23 A²
Spread of 4,000 end points      0.1801 mV
Weighted ``.noise`` spectrum    0.1812 mV
Weighted fit                    0.1742 mV
1/f Allan deviation             4.428 uV
Lorentzian sum, exact           4.522 uV
==============================  ==========================

These figures come from the line ``trnoise at tt`` of ``build/tcltest.txt`` in the CI run of commit 27ee1e8, and they repeat from run to run. The fit figure lies 3.9% under the ``.noise`` figure because the fit leaves out the rise of the spectrum above 300 kHz, and this seed's spread lies 3.0 standard deviations above the fit figure.

Master against slave
--------------------

``benches/core_ramp.sp`` ramps the master and then the slave in ``core`` with the same current for 1.6 us each, and reads each end 200 ns after its stop edge. A second copy of ``core`` in the same deck ramps the slave first. On the schematic the two ends agree within 0.0013% at every CI corner and at the headroom corner, against the 0.1% that ``tapcal check`` allows.

The parts that differ between the two ramps set the spread under the kit's mismatch. Each is the difference of two like parts, one on either side.

=====================================  ==================  ====================  =============
Part                                   Sensitivity         Threshold sigma       Sigma, one
                                       predicted (%/V)     (mV)                  side (%)
=====================================  ==================  ====================  =============
capacitor, 31.47 um side                                                         0.0149
NAND input NMOS ``XN7``, 0.42 / 0.15   0.170               55.4                  0.0094
NAND input PMOS ``XP7``, 0.84 / 0.15   0.170               16.5                  0.0028
steering switch ``XP4``, 1 / 0.5       0.164               8.3                   0.0014
discharge switch ``XN1``, 1 / 0.5      0.074               7.1                   0.0005
=====================================  ==================  ====================  =============

The total is every part twice in power, 0.0253% at tt. The NAND's input devices switch the ramp where the bench's 5 ns run edge crosses their threshold, so a threshold step of 1 mV moves an edge by 5 ns / 1.8 V = 2.8 ps, which is I times 2.8 ps of charge. The NMOS counts most because the kit's NMOS model scales its whole threshold shift, mismatch included, by three factors of width and length, which come to 4.1 at 0.42 / 0.15 um. The steering switch that conducts holds the cascode drain one source-gate voltage above its grounded gate, so the node follows its threshold, and the node's 2.9 fF take that charge from the ramp at the start edge. The discharge switch gives half its channel, which follows its threshold. The sense switch is held open in ``core`` and gives nothing here.

Note that the NAND term scales with the input's edge time. A controller whose ``run_s`` edge is ten times faster leaves the capacitors almost alone. The 0.42 / 0.15 um NMOS could grow to cut the term, which is a change of the layout and is not made here.

``tapcal check timer`` holds each sensitivity against a second simulation. It moves the gate of that device by 20 mV either way through a source in a copy of the netlist, which shifts its threshold by as much, and reads the change of both orders of the core bench.

==================  ================  ================
Part                Predicted (%/V)   Simulated (%/V)
==================  ================  ================
steering switch     0.164             0.194
NAND input PMOS     0.170             0.173
NAND input NMOS     0.170             0.184
discharge switch    0.074             0.066
==================  ================  ================

The kit Monte Carlo runs 32 fixed seeds at tt, and both cores of each seed count, so there are 64 samples. Each order has a mean of its own, so the sigma is pooled about the two means with 62 degrees of freedom. From the chi-square quantiles of 0.0005 and 0.9995, a correct prediction lies within 0.715 to 1.304 of the simulated sigma with odds of 0.999, and a prediction off by a factor of 2 either way passes with odds under 1 in 10,000 (4 million draws of the same statistic agreed). A prediction 7% off fails in about one run of 130. ``tapcal check timer`` at commit 9534401 gave 0.0275% simulated against 0.0253% predicted, a ratio of 1.09, and at commit c5e3703, whose source has one device more and so draws every device anew, 0.0301%, a ratio of 1.19. The prediction is probably some 5 to 10% low, which the band allows.

The same bench on the extracted core, ``signoff sim signoff/timer.toml core --corner tt --samples 32`` at commit c5e3703, gave a pooled sigma of 0.0247% over 64 samples, with order means of +0.0050% (master first) and +0.0035% (slave first). The largest sample was -0.085%. The own sign-off rows ``master_slave_mismatch`` and ``slave_master_mismatch`` hold each of 12 samples within 0.1% on the extracted core in either order. In the CI run of commit c5e3703 the largest was 0.043%.

Step and tolerances
~~~~~~~~~~~~~~~~~~~

Each transient bench runs at a maximum step and reltol where a quarter of the step and a tenth of reltol move no figure by more than a tenth of its tolerance. At a 2 ns step with the default reltol of 1e-3, the core bench's figures lay up to 0.013% off their converged values and the ramp bench's pedestal up to 0.5 mV off, while a 0.2 ns step alone still left 0.005% on the core bench. Both benches now run at 2 ns with reltol 1e-5. The tests ``converged-core-1``, ``converged-ramp-1`` and ``converged-load-1`` rerun the core bench (with the mismatch seed 20261223), the ramp bench and the review's load case at 0.5 ns with reltol 1e-6 in every test run.

============  ========================================================  ==========  ===========
Bench         Largest move at 0.5 ns and reltol 1e-6                    Allowed     Time at tt
============  ========================================================  ==========  ===========
core          0.0002% (master against slave, three seeds)               0.002%      3 s
ramp          0.003 mV pedestal, 0.00001% FS INL, 2e-6 of the slope     0.03 mV     3 s
============  ========================================================  ==========  ===========

The moves come from runs outside the tests while the settings were chosen, three mismatch seeds at tt for the core bench and tt, ss_hot, ff_cold and ss_cold for the ramp bench. The times are single ngspice runs of the schematic decks on this machine, loading the kit's models included.

Layout
------

=============  ================  ========
Cell           Size (um)         Area
=============  ================  ========
``source``     88.42 x 28.03     2,478 um2
``ramp_m``     35.13 x 31.87     1,120 um2
``ramp_s``     35.13 x 31.87     1,120 um2
``core``       161.48 x 34.47    5,566 um2
=============  ================  ========

The generators are ``design/timer/source_layout.tcl``, ``ramp_layout.tcl`` and ``core_layout.tcl``, with the drawing and routing they share in ``draw.tcl``. ``source`` is drawn about its vertical centre line. The master's switch, NAND and inverter are the mirror copies of the slave's, the cascode drain runs down the centre line, and the fixed stack and trim device sit in the two flanks, each split in halves so that both flanks match. The flanks are covered by a metal2 plate tied to ``vdd``, which ``vout_m`` and ``vout_s`` cross on metal4. ``ramp_m`` is the sideways copy of ``ramp_s``. Each has its switches under the capacitor, wired in metal1 and metal2 only.

Note the pin layers when ``core`` is placed. ``vbc`` leaves at the top edge on metal3, ``vout_m`` and ``vout_s`` are on metal4 in the gaps between the cells, and the other pins are on the bottom edge.

Extracted, each ramp node carries 101.5 fF of wiring, within 0.01 fF of the other, of which 93.4 fF lie inside the ramp cell under the capacitor's top plate. No digital net couples more than 0.084 fF into ``vbp``, ``vbt``, ``vbc`` or the source's inner nodes, and each master net's coupling equals its slave twin's within 0.003 fF.

Sign-off figures
----------------

The ``ramp`` bench (``benches/ramp.sp``) runs ``source`` and ``ramp_s`` at 0.72, 1.0 and 1.45 times the nominal current. Each ramp runs for 2.9 us from the start edge, long enough to pass 90% of full scale at the low end. ``tapcal measure ramp`` fits a least-squares line between 10 and 90% of full scale (0.09 to 0.81 V) and prints its slope, its value at the start edge (the pedestal) and the largest distance of the ramp from it (the INL). The figures come from ``signoff run signoff/timer.toml`` in the CI run of commit c5e3703 on the extracted layout (``build/signoff/timer/spec/ramp/CORNER/post.log``), with the bench at its converged settings.

=========  =====  ============  =============  ==========
Corner     Ratio  Slope (V/us)  Pedestal (mV)  INL (% FS)
=========  =====  ============  =============  ==========
tt         0.72   0.3777        -1.34          0.0009    
tt         1.0    0.5249        -1.45          0.0005    
tt         1.45   0.7597        -1.56          0.0002    
ss_hot     0.72   0.3406        -1.32          0.0009    
ss_hot     1.0    0.4730        -1.46          0.0006    
ss_hot     1.45   0.6842        -1.62          0.0003    
ff_cold    0.72   0.4219        -1.32          0.0007    
ff_cold    1.0    0.5867        -1.41          0.0004    
ff_cold    1.45   0.8491        -1.49          0.0002    
ss_cold    0.72   0.3364        -1.25          0.0010    
ss_cold    1.0    0.4676        -1.38          0.0007    
ss_cold    1.45   0.6767        -1.54          0.0004    
=========  =====  ============  =============  ==========

The INL is far inside the specification's limit of 0.5% of full scale and the design goal of 0.1%. These figures are on the bare slave node. With ``buffer_s`` on it the row holds with ``run_s`` from clock 3 of the measure cycle, and a ramp started at clock 2 after a reading that ran the whole slot fails it.

The extracted slopes lie about 3.4% below the schematic ones at tt, because the extraction adds the wiring of the ramp node, and both ramps carry the same. The loop calibrates the absolute slope.

Open points
-----------

* Any load on ``vout_s`` changes the slope one for one, and the loop can't see it (the design review, DR16). ``tests/cases/vout_load.sp`` shows 50 fF moving the slope by 2.44% at tt, and the test ``review-case2-load`` stays in as a listed miss until ``buffer_s`` exists.
* The bias copies in ``benches/source_bias.sp`` stand in for the trim cell. Their own noise and mismatch are not counted here, and the bias lines recover from an edge's kick in 0.5 to 1.6 us through them. The trim cell sets both.
* The kit's models are binned in width, and the device tables hold 1, 3 and 10 um, so a device between them is predicted less well. The trim device's 1.70 um fingers are read from the 1 um table and their gate lies 33 mV from its prediction, inside the 40 mV tolerance. The steering switches stay at 1 um for this reason.
* The NMOS at the input of each ramp's NAND (0.42 / 0.15 um) gives about a quarter of the master-against-slave variance with the bench's 5 ns edges. A larger device would cut it, and the timer's controller drives faster edges, which cut it too.

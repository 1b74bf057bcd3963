Ramp channel
============

The ramp channel is the analog timer of "Built-In Self Test for Pipeline ADC's" (section 3.1, figure 2). A cascoded PMOS current source is steered into a 2 pF MiM capacitor between a start and a stop edge, so the capacitor voltage grows in proportion to the time between them. The timer uses two of these cells. ``channel_m`` is the master, which the loop calibrates, and ``channel_s`` is the slave, which makes the measurement. Both are drawn by one generator as mirror copies, and each has its own capacitor size (``c_master``, ``c_slave``).

Circuit
-------

The current source is a series stack of three long PMOS devices (``XP1a`` to ``XP1c``) under a PMOS cascode (``XP2``). We size the stack as one device of three times the length, at gm/ID near 7.5 and about 1,700 um2 in all, which is what the mirror matching of the timer asks for. The cascode runs in weak inversion at the top of the tuning range, so it costs little headroom.

While ``run`` is low the current goes through ``XP4`` to ``vdump``, which the timer holds near mid-scale, so the source never leaves saturation. When ``run`` rises the local inverter turns ``XP3`` on and the current flows into ``vout``. Note that the conducting steering switch has its gate at ground, so the cascode drain sits about one PMOS threshold above ground (near 1.2 V) for most of the ramp and barely moves at the start edge. ``rst`` discharges the capacitor through ``XN1``. The sense switch (``XN2``, ``XP5``) connects ``vout`` to ``vsense`` while ``sample`` is high. The slave carries it unused, so that both ramp nodes see the same junctions.

Ports
-----

============  =========  ==========================================================
Pin           Direction  Function
============  =========  ==========================================================
``vdd``       supply     1.8 V
``vss``       supply     ground, substrate and capacitor bottom plate
``vbp``       input      gate of the source stack, from a matched mirror input
``vbc``       input      cascode gate
``rst``       input      discharges the capacitor while high
``run``       input      current into ``vout`` while high, into ``vdump`` while low
``sample``    input      closes the sense switch while high
``vout``      output     the ramp
``vsense``    output     far side of the sense switch
``vdump``     input      dump node, held near mid-scale
============  =========  ==========================================================

For now the channel takes ``vbp`` and ``vbc`` as pins. The benches make them from a current through a copy of the source stack and through a long diode-connected PMOS (``benches/channel_bias.sp``), so both follow the current as it is trimmed.

Sizes
-----

``tapcal size timer`` writes the sizes into ``design/timer/sizes.tcl`` from the targets in ``design/timer/spec.tcl`` and the tt device tables. Every size is rounded to 10 nm, because the kit's Magic generators centre each device on its origin.

==============================  ===================  ==========================================
Device                          W / L (um)           Sized for
==============================  ===================  ==========================================
source stack ``XP1a`` to ``c``  29.68 / 19.09, x3    gm/ID 7.5, 1,700 um2 in all
cascode ``XP2``                 5.88 / 1             gm/ID 15 at 1.45 times the nominal current
steering ``XP3``, ``XP4``       1 / 0.5              below 20 mV of drop when fully on
discharge ``XN1``               1 / 0.5              five time constants in a fifth of ``rst``
sense ``XN2``, ``XP5``          1 / 0.5
inverters                       0.42 and 0.84 / 0.15
capacitor ``XC1``               31.47 x 31.47        2.0 pF at the nominal corner
bench cascode diode             4.28 / 20            holds the stack 0.15 V above its saturation voltage
==============================  ===================  ==========================================

The layout is 62.73 x 49.51 um (3,105 um2) for each channel. The capacitor sits over the source stack, with nothing above metal 2 beneath it.

Predictions against simulation
------------------------------

``tapcal check channel`` puts each prediction beside ngspice at every CI corner and at 0.72, 1.0 and 1.45 times the nominal current, on the schematic netlist. The table below gives the worst figure of each kind from ``make check`` at commit 0220b88, as a fraction of its tolerance (1.0 would fail).

==========  ========================================  ============  =====================
Kind        Figures                                   Tolerance     Worst
==========  ========================================  ============  =====================
current     output current                             3%            0.68 (ss_cold, 0.72)
voltage     ``vsg_src``, ``vbc``, ``vds_src``         40 mV         0.33 (ff_cold, 0.72)
margin      cascode saturation margin                 30 mV         0.25 (ss_hot, 1.0)
headroom    ``vout_max``                              80 mV         0.59 (ss_hot, 1.45)
gm          cascode gm                                20%           0.11 (ss_cold, 0.72)
gds         cascode gds                               factor 1.5    0.30 (tt, 1.45)
slope       slope of the ramp                         3%            0.70 (ss_cold, 0.72)
pedestal    ramp intercept at the start edge          0.5 mV        0.65 (ff_cold, 0.72)
INL         10 to 90% of full scale, a bound          0.01% FS      0.04 (ss_hot, 0.72)
==========  ========================================  ============  =====================

The device tables hold every length at 1 and 10 um of width, at six drain voltages from 0.05 to 0.9 V and four reverse body biases up to 0.9 V. The kit's models are binned in width, and a 1 um PMOS needs about 57 mV less gate drive than a 10 um one at the same current density, so each device is read from the table nearest its width. The cascode and the conducting steering switch are read at their own drain voltage and body bias, which depend on each other and are found in a fixed number of passes. Read this way, the steering switch's source lies within 6 mV of the simulation and the cascode gds within a factor of 1.13 at every corner (it was 1.74 when the tables held only the 10 um device at half the supply).

The pedestal model adds the charge that the reset switch and the ramp switch inject as their gates swing to the lead of the steering edge. The dump switch opens as soon as ``run`` rises past its small overdrive, about 2 ns ahead of the 50% point, so a faster ramp has a larger pedestal. This model is first order. Its tolerance of 0.5 mV is wider than half of every pedestal it predicts, so it would pass a prediction off by a factor of 2, and the test ``check-factor2-2`` stays in as a listed miss.

The INL is not predicted. A source of output conductance g bows a ramp of current I by 0.053 g FS / I over the fit window. With the conductance that ``benches/channel_op.sp`` measures at the dump node (4e-12 to 1.1e-11 S, and up to 6.4e-11 S at ss_hot) that is 2e-5 to 3e-5% FS, and about 2e-4% FS at ss_hot, while the simulated ramps show 1.8e-4 to 3.9e-4% FS. The rest comes from the voltage-dependent junction capacitance of the switches on ``vout``, which Tapcal does not model. ``tapcal check`` therefore holds the simulated INL under a bound of 0.01% FS, a tenth of the design goal, and prints it as a bound.

Sign-off figures
----------------

The ``ramp`` bench (``benches/ramp.sp``) runs three copies of ``channel_s`` at 0.72, 1.0 and 1.45 times the nominal current of 1.125 uA. Each ramp runs for 2.9 us from the start edge, long enough to pass 90% of full scale at the low end. ``tapcal measure ramp`` fits a least-squares line between 10 and 90% of full scale (0.09 to 0.81 V) and prints its slope, its value at the start edge (the pedestal) and the largest distance of the ramp from it (the INL). The figures below come from ``signoff run signoff/timer.toml`` at commit 44aaa00 on the extracted layout (``build/signoff/timer/spec/ramp/CORNER/post.log``).

=========  =====  ====================  =============  ===============
Corner     Ratio  Slope (V/us)          Pedestal (mV)  INL (% FS)
=========  =====  ====================  =============  ===============
tt         0.72   0.3798                -0.81          0.0012
tt         1.0    0.5286                -0.50          0.0011
tt         1.45   0.7682                -0.03          0.0010
ss_hot     0.72   0.3420                -0.79          0.0014
ss_hot     1.0    0.4756                -0.54          0.0013
ss_hot     1.45   0.6906                -0.15          0.0012
ff_cold    0.72   0.4250                -0.80          0.0014
ff_cold    1.0    0.5918                -0.45          0.0013
ff_cold    1.45   0.8605                0.09           0.0011
ss_cold    0.72   0.3387                -0.66          0.0010
ss_cold    1.0    0.4718                -0.38          0.0010
ss_cold    1.45   0.6860                0.06           0.0009
=========  =====  ====================  =============  ===============

The INL is far inside the specification's limit of 0.5% of full scale and the design goal of 0.1%. The extracted slopes lie about 4.6% below the schematic ones at tt, because the extraction adds the wiring of ``vout`` and about 87 fF between the capacitor's top-plate metal 4 and its bottom plate. Both channels carry the same, and the loop calibrates the absolute slope.

Open points
-----------

* Any load on ``vout`` changes the slope one for one, and the loop can't see a load on the slave (second review, case 2). ``tests/cases/vout_load.sp`` shows 50 fF moving the slope by 2.44% at tt, and the test ``review-case2-load`` stays in as a listed miss until the channel has an output buffer.
* The cascode drain sits a PMOS threshold above ground, so the cascode loses drain voltage first at a low supply. One run of the ``ramp`` bench on the extracted layout at 1.62 V (``signoff sim signoff/timer.toml ramp --corner ss_cold --at vdd=1.62``, and the same at ff_cold) gave at most 0.0056% FS of INL, with the INL at 1.45 times the nominal current five times its 1.8 V value. The full crossings run is still pending.
* The matching of master against slave is not simulated yet. It comes with the timer's mismatch rows.

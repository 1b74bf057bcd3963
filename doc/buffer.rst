Ramp buffers
============

``buffer_s`` drives ``vout_s``, so that a reader can load the slave's output without moving its slope, and ``buffer_m`` is its twin on the master ramp node, so that both ramp nodes carry the same buffer input. They are one unity-gain amplifier with an lvt PMOS input pair, drawn by one generator, with ``buffer_m`` as the mirror copy. The figures on this page come from ``tapcal size timer`` and ``tapcal check timer`` on the tree of commit 4cc96cf.

Circuit
-------

The input pair (``pfet_01v8_lvt``, two fingers of 4 / 1 um a side) folds into NMOS cascodes over a wide-swing NMOS mirror, so its drains sit near 0.2 V and the pair keeps its drain voltage at an input of 0.09 V, while its low threshold lets the input reach 1.0 V from 1.62 V. The inverting input is on the mirror's diode side. An NMOS common-source stage (four fingers of 2.56 / 0.5 um) against a PMOS load of 2.75 uA drives the output. A 0.3 pF MiM from the output and a 0.35 um ``xhigh_po`` resistor in series with it compensate the loop, and the resistor's zero sits on the output pole at 1 pF.

Every PMOS current source is a unit of 1 / 4 um. An NMOS finger of the integrator's size, on the trim cell's ``ibias`` gate, feeds a diode of four units, so a unit carries a quarter of a finger's current (about 0.25 uA). The cascodes' gate comes from a stack of two long NMOS under a PMOS copy of two units.

========================  ======  ============================
Branch                    Units   Current at tt
========================  ======  ============================
bias diode (NMOS finger)  4       1.0 uA
tail                      6       1.5 uA
each folding source       2       0.5 uA
cascode gate stack        2       0.5 uA
output load               11      2.75 uA
========================  ======  ============================

Sizing
------

``tapcal size timer`` sizes the buffer at tt from the device tables, which hold the lvt PMOS since this cell (``pfet_lvt``, lengths from 0.35 um).

- The tail is the least number of units whose pair holds the lag C_c / gm_1 within 30 ns at every CI corner, a quarter under the 40 ns limit.
- Each folding source carries a third of the tail. The sinks are sized for a gm/ID of 15 at 2 um, and the cascodes for 20 at 1 um.
- The output stage's gm is 1.3 times the loop's unity-gain frequency times 1 pF, at a gm/ID of 22.
- The resistor is (1 + C_L / C_c) / gm_6, which puts the zero on the output pole at 1 pF (79 kohm at tt).

Tapcal predicts the gain from the tables' gm and gds (the first stage's gm over its sources' and cascoded sinks' conductance, times the output stage's), the lag from C_c over the pair's gm, less the share that the sinks' conductance takes at the folding nodes, and the phase margin from a model of the two stages with the resistor's zero and its pole with the first stage's node. ``tapcal size`` fails when a corner's predicted lag exceeds 40 ns, its gain falls under 66 dB, or its phase margin falls under 45 degrees with 1 pF or without a load.

Checks
------

``benches/buffer.sp`` runs one ``.op`` for the supply current, a ``.dc`` sweep of the follower with 1 pF from 0.05 to 1.0 V, and an ``.ac`` run of the loop gain with 1 pF and without a load. The loop is broken by a source in series with the inverting input's gate, which draws no current, in a bench-only copy of the cell (``buffer_open``) that brings that input out. The lag is 1 / (2 pi f |L(f)|) at 100 kHz, where the loop gain falls at 20 dB a decade. This is the time by which the output trails a ramp, and the test ``buffer-lag-1`` holds it within 10% of the delay behind a ramp of the full-scale slope in a transient at tt.

==========  ======  =====================================================  ==========================
Kind        Limit   Figure                                                 Worst
==========  ======  =====================================================  ==========================
supply      15%     supply current of one buffer                           0.33 (ss_cold)
gain_db     8 dB    open-loop gain at 1 Hz with 1 pF                       0.87 (ff_cold)
gain_db_floor 66 dB lowest gain                                            96.2 dB (ff_cold)
lag         25%     lag, against C_c / gm_1                                0.84 (ss_cold)
lag_limit   40 ns   lag                                                    33.2 ns (ss_hot)
phase       15 deg  phase margin with 1 pF                                 0.83 (ss_cold)
phase_floor 45 deg  phase margin with 1 pF and without a load              73.1 deg (ff_cold, 1 pF)
follow      0.2 mV  error from its mid-scale value over 0.09 to 0.9 V,     29 uV (ss_hot, at 0.05 V)
                    at 0.05 V, and at 1.0 V at ss, -40 C and 1.62 V
==========  ======  =====================================================  ==========================

==========  ==========  ===========  =============  ========  ===========
Corner      Supply, uA  Gain, dB     Lag, ns        PM, deg   Error, uV
==========  ==========  ===========  =============  ========  ===========
tt          6.13        97.5         30.1           80.9      10.1
ss_hot      7.04        96.6         33.2           85.7      10.1
ff_cold     5.33        96.2         27.3           73.1      11.7
ss_cold     5.88        96.7         32.3           92.2      11.9
==========  ==========  ===========  =============  ========  ===========

Without a load the phase margin is 110 to 132 degrees. At ss, -40 C and 1.62 V the error at 1.0 V is -16 uV. The gain prediction lies between 2.7 dB under and 7.0 dB over the simulation, because it rests on two output conductances, and the tables are swept to 0.9 V of drain voltage while the PMOS loads sit at 1.3 V. The phase margin prediction reads 9 to 13 degrees low.

Start-up from reset
-------------------

The buffers are not yet in the ``ramp`` bench. While ``rst_s`` holds the slave at 0 V, the follower asks the output stage for 0 V at 2.75 uA, so its gate rises towards the supply, and the first stage has to pull it back through the Miller capacitor once the ramp starts. The input runs away at the ramp's slope while the pair is still unsteered, so the recovery takes about sqrt(2 dV tau / slope), some 220 ns for the 0.45 V that the gate has to fall at tt. The output is then still 0.1 V behind at the fit window's start, 160 ns after the start edge.

- ``tests/cases/ramp_buffered.sp`` runs the ramp bench's nominal channel through ``buffer_s`` with 1 pF and reads an INL of 11.8% of full scale at tt (test ``buffer-ramp-1``, a listed miss).
- ``tests/cases/vout_load.sp`` reads slopes 3.1% apart for 0 and 1 pF on ``vout_s`` (test ``review-case2-load``, still a listed miss).

These probes were tried outside CI, and none fixed it:

- A diode clamp from the stage's gate to the output, or a weak one to ground, shortens the recovery only by costing the gain that the error at 0.09 V needs.
- A pair drawn unequal, for an offset of 40 to 110 mV that keeps the output stage out of triode, leaves 0.3% between the loads, and its offset moves with the common mode by 1.2 to 2.6 mV.
- A capacitor to the folding node (cascode compensation) recovers in time, but rings with 1 pF in the transient while the loop gain's margin reads 78 degrees, because the minor loop through the cascode is not broken at the input.
- A reset input that holds the output stage's gate on a replica of its operating point and the output at 0 V until the ramp starts removes the recovery. It still leaves 0.21% between the loads, and an INL of 0.49% of full scale on the ramp bench's nominal channel, at tt. A resistor of 10 or 30 kohm between the loop's output and the load, on top of that, leaves 0.25 to 0.27% and about 0.5%, because the output that it filters is itself still curving near 0.1 V.

The last probe shows the second half of the problem. Below about 0.1 V the output device is in triode at its 2.75 uA, so the second stage's gain falls to a few, the loop's lag grows, and the output's dynamics there depend on the load. The plan's output stage that stays linear down to 0.05 V is not a class-A stage of a few uA. The ``ramp`` bench, ``ramp_inl`` and the slope rows therefore still run on the bare slave node.

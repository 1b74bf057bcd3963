Loop cells
==========

The loop closes through two cells. ``trim`` turns ``vctrl`` into the trim device's gate voltage ``vbt`` and also biases the source's fixed stack (``vbp``) and cascode (``vbc``) from ``ibias``. ``integrator`` moves ``vctrl`` by the master's end-point error once a cycle. This page gives their design and the figures of commit 040a3d3 with the loop gain raised to 0.84 at tt (the runs of ``tapcal size timer`` and ``tapcal check timer`` on that tree).

Trim path
---------

A five-finger NMOS diode sinks ``ibias`` (1 uA). Its mirror sinks the current of the fixed stack's diode copy and of the cascode's long diode, about 0.8 uA each, and the two halves of the pair's tail, 0.82 uA together. The pair compares ``vctrl`` with ``vref``, and a 0.35 um ``xhigh_po`` resistor of about 75 um between its sources degenerates it. The ``vctrl`` side feeds the trim device's diode copy (two fingers of 1.70 / 4 um, like the source's), and the other side feeds a twin, so both sides see the same drain voltage. The trim current therefore runs from nothing to the whole tail, and the range is bounded by construction.

Tapcal sizes the stack's sink so that the geometric mean of the floor over the CI corners sits in the middle of the window that a 20% bias spread leaves, between 0.56 / 0.8 and 0.88 / 1.2. The tail is sized for 0.73 times nominal at tt.

==========  ===========  ============  ============  ============
Corner      used range   ibias x 0.8   ibias x 1.0   ibias x 1.2
==========  ===========  ============  ============  ============
tt          1.000-1.046  0.572-1.156   0.716-1.445   0.864-1.735
ss_hot      1.122-1.173  0.580-1.166   0.727-1.454   0.887-1.734
ff_cold     0.885-0.925  0.568-1.146   0.710-1.433   0.851-1.718
ss_cold     1.122-1.173  0.563-1.138   0.705-1.424   0.849-1.708
==========  ===========  ============  ============  ============

The range is predicted at ``vctrl`` = ``vref`` +- 0.5 V. The used range runs from the ratio that calibrates the schematic to 4.6% above it, where the extracted ramp nodes put it. ``tapcal size`` fails when a range misses a corner's calibrated ratio (the whole used range at nominal bias) or holds half of it, which a half-size master would need.

Integrator
----------

The integrator transfers the master's error charge instead of integrating a gm stage's current for a fixed time. While ``integr`` is high the bottom plate of C_int (2 pF MiM) sits on ``vsense`` and the gm stage drives its top plate, ``vctrl``. Its current passes through C_int and the closed sense switch into the master capacitor until ``vsense`` is back at ``vref``, so ``vctrl`` moves by the master's error times C_master / C_int, less what is left after T_int. The gain is then a ratio of capacitors, and only the completion depends on the stage's gm and the sense switch. Otherwise the bottom plate sits on ``vref`` and the stage's output sits on a dummy node that a follower holds at ``vctrl``. During ``rst_m`` the output drives the offset store ``vaz`` (0.5 pF MiM) through an auxiliary pair of a fifth of the main pair's width, which nulls the stage. ``preset`` ties ``vctrl`` to ``vref``.

The sense switch in both ramp cells is 4 / 0.5 um, so its resistance does not set the transfer's time constant. Its channel charge lands on the master as it closes, and two dummies on ``vsense`` (3.79 um, driven by ``sample`` and its inverse) give most of it back.

Loop gain
---------

g = K_i K_r, with K_i = (1 - exp(-T_int / tau)) C_master / C_int and K_r = gm_t T / C_master, so g carries the trim path's slope and C_int but not C_master. The resistor and both capacitors move together in the corners (res high with cap high at ss), which makes ss_hot the lowest corner.

========  =====  =====  =====  =========  ========================
Corner    K_i    K_r    g      gm_t (uS)  g from ngspice's K_i, gm_t
========  =====  =====  =====  =========  ========================
tt        0.831  1.010  0.840  1.263      0.770
ss_hot    0.736  0.785  0.577  1.100      0.540
ff_cold   0.890  1.236  1.100  1.367      1.013
ss_cold   0.784  0.843  0.661  1.182      0.626
========  =====  =====  =====  =========  ========================

The predicted columns are at each corner's calibrated ratio. The last column multiplies the transfer run's K_i by ngspice's slope of the source's current. ngspice reads gm_t 9 to 10% under its prediction at every corner, inside the 20% of its row, and we set the target at tt to 0.84 rather than the plan's 0.75 so that the simulated gain stays inside 0.5 to 1.2.

Checks
------

``tapcal check timer`` adds these kinds.

=====  ====================================================  =================  ===========================
Kind   Figures                                               Tolerance          Worst
=====  ====================================================  =================  ===========================
trim   source current from the trim cell at five vctrl       6%                 0.74 (ff_cold, 1.10 V)
gain   K_i of one transfer of a 10 mV error, both signs      20%                0.27 (ss_cold)
settled  injection and leakage as a settled error, bound    0.3 mV             0.80 (ss_hot)
droop  offset store over a ramp at the input, bound          0.1 mV             0.00 (ff, 125 C)
=====  ====================================================  =================  ===========================

gm_t and gm_e are ``gm`` rows (20%), the trim path's step from the lowest to the highest calibrated ratio is a ``settle`` row (under six clocks, 124 to 266 ns), and every NMOS mirror output of both cells keeps at least 50 mV of saturation margin at ss, -40 C and 1.62 V (``saturation``, 107 mV at least, on the integrator's auxiliary tail).

At ff and 125 C ngspice reports 0.2 pA into ``vctrl`` and no current into ``vaz``, so leakage leaves under 1 uV. The switches' charge is another matter. The transfer run at that crossing leaves 0.56 mV of settled error, where the CI corners hold 0.04 to 0.24 mV, because the sense switch's dummies give back more than the integrator's own switches take there. The test ``loop-crossing-1`` holds it to 0.3 mV and is a listed miss.

At ss, -40 C and 1.62 V neither device of a transmission gate at 0.9 V conducts well, so the sense switch and the integrator's switches at ``vref`` barely close and the transfer fails. The test ``loop-headroom-1`` is a listed miss. The bias margins hold there.

Note that ngspice applies no temperature coefficient to ``res_xhigh_po``, because the kit writes its body as a voltage-dependent resistor. The model card's tc1 of about -2.5e-3 / K would raise gm_t by about a third at 125 C, which the simulations here do not see.

Loop cells
==========

The loop closes through two cells. ``trim`` turns ``vctrl`` into the trim device's gate voltage ``vbt`` and biases the source's fixed stack (``vbp``) and cascode (``vbc``) from ``ibias``. ``integrator`` moves ``vctrl`` by the master's end-point error once a cycle. The figures on this page come from ``tapcal size timer`` and ``tapcal check timer`` at commit 192bd97.

Trim path
---------

A five-finger NMOS diode sinks ``ibias`` (1 uA). Its mirror sinks the currents of the fixed stack's diode copy and of the cascode's long diode, about 0.8 uA each, and the two halves of the pair's tail, 0.82 uA together. The pair compares ``vctrl`` with ``vref``, and a 0.35 um ``xhigh_po`` resistor of 74 um between its sources degenerates it. The ``vctrl`` side feeds the trim device's diode copy (two fingers of 1.70 / 4 um, like the source's), and the other side feeds a twin, so both sides see the same drain voltage. The trim current therefore runs from nothing to the whole tail, and the range is bounded by construction.

The mirror's fingers are 1.56 / 4 um. Every sink shares its gate, and at 8 um long the gate took over 700 ns to recover after the pair's sources stepped with ``vctrl``. At 0.79 / 2 um the fingers were so small that the kit's mismatch moved the floor and the tail halves far enough to put 4 of 32 samples at ff_cold on the knee of the pair, with g of 0.15 to 0.47.

Tapcal sizes the stack's sink so that the geometric mean of the floor over the CI corners sits in the middle of the window that a 20% bias spread leaves, between 0.56 / 0.8 and 0.88 / 1.2. The tail is sized for 0.73 times nominal at tt. The range below is predicted at ``vctrl`` = ``vref`` +- 0.5 V. The used range runs from the ratio that calibrates the schematic to 4.6% above it, where the extracted ramp nodes put it. ``tapcal size`` fails when a range misses a corner's calibrated ratio (the whole used range at nominal bias) or holds half of it, which a half-size master would need.

==========  ===========  ============  ============  ============
Corner      used range   ibias x 0.8   ibias x 1.0   ibias x 1.2
==========  ===========  ============  ============  ============
tt          1.000-1.046  0.575-1.158   0.721-1.445   0.877-1.730
ss_hot      1.122-1.173  0.585-1.162   0.745-1.449   0.919-1.715
ff_cold     0.885-0.925  0.572-1.153   0.716-1.441   0.857-1.724
ss_cold     1.122-1.173  0.571-1.151   0.716-1.438   0.868-1.711
==========  ===========  ============  ============  ============

With ``ibias`` 20% low the range ends under the ratio that the extracted ramp node needs at the ss corners, and the loop does not calibrate there (failing).

The prediction solves the pair with each device's gate-source voltage read at its own source as the body bias, because the sources ride on the gates and the body effect adds about a third to the devices' share of the degeneration. Leaving it out put gm_t 10% high.

Integrator
----------

The integrator transfers the master's error charge instead of integrating a gm stage's current for a fixed time. While ``integr`` is high the bottom plate of C_int (2 pF MiM) sits on ``vsense`` and the gm stage drives its top plate, ``vctrl``. The stage's current passes through C_int and the closed sense switch into the master capacitor until ``vsense`` is back at ``vref``, so ``vctrl`` moves by the master's error times C_master / C_int, less what is left after T_int. The gain is then a ratio of capacitors, and only the completion depends on the stage's gm and the sense switch. Tapcal sizes the stage's tail (about 7 uA) for a time constant of T_int / 2.4, so the transfer is 83 to 94% complete at the CI corners, and the slow corners lose little. Otherwise the bottom plate sits on ``vref``, and the stage's output sits on a dummy node that a follower holds at ``vctrl``. During ``rst_m`` the output drives the offset store ``vaz`` (0.5 pF MiM), which an auxiliary pair of a fifth of the main pair's width reads, so the stage nulls itself. ``preset`` ties ``vctrl`` to ``vref``.

The sense switch in both ramp cells has a 4 / 0.5 um NMOS, so that its resistance does not set the transfer's time constant, and a PMOS of the least width. At 0.9 V the PMOS barely conducts, and its channel charge moves far more from corner to corner than the NMOS's. Once the switch has closed, the master and ``vsense`` are one node, and the switch's whole channel came from it, so two dummies on ``vsense`` as wide as the switch's NMOS and PMOS give it back.

Loop gain
---------

g = K_i K_r, with K_i = (1 - exp(-T_int / tau)) C_master / C_int and K_r = gm_t T / C_master, so g carries the trim path's slope and C_int but not C_master. The resistor and both capacitors move together in the corners (res high with cap high at ss), which makes ss_hot the lowest corner, so we set 0.80 at tt rather than the plan's 0.75.

========  =====  =====  ===========  ==============  ========  ==================
Corner    K_i    K_r    g predicted  g from ngspice  gm_t, uS  loop model, ready
========  =====  =====  ===========  ==============  ========  ==================
tt        0.912  0.877  0.800        0.822           1.137     5
ss_hot    0.873  0.693  0.606        0.597           0.985     5
ff_cold   0.931  1.077  1.003        1.068           1.245     5
ss_cold   0.829  0.732  0.607        0.644           1.056     6
========  =====  =====  ===========  ==============  ========  ==================

The predicted columns are at each corner's calibrated ratio, and the prediction over the used range stays within 0.600 to 1.041. ngspice's g multiplies the transfer run's K_i by the slope of the source's current from ``benches/trim_op.sp`` where that current reaches the calibrated one. gm_t in the table is ngspice's slope at the predicted control voltage. The last column is the calibration cycle at which Tapcal's loop model raises ``ready`` from the preset, with each corner's gain, the slew of the saturated gm stage and the trim pole (17 to 21 ns).

The kit's mismatch spreads g by about 4% (one sigma). Six fixed seeds at ss_hot and at ff_cold, the corners of the lowest and the highest predicted gain, read 0.564 to 0.606 and 1.030 to 1.084, each at the sample's own calibrated point, and ``tapcal check`` holds the lowest at 0.5 or more and the highest at 1.2 or less. A run of seeds 7 to 38 outside CI, with the same benches and the sizes of that commit, gave 0.528 to 0.630 (sigma 0.019) at ss_hot and 0.984 to 1.146 (sigma 0.042) at ff_cold.

Checks
------

``tapcal check timer`` adds these kinds.

============  ===============================================  ==========  ======================
Kind          Figures                                          Tolerance   Worst
============  ===============================================  ==========  ======================
trim          source current from the trim cell at five vctrl  6%          0.47 (ss_cold, 0.70 V)
gain          K_i of one transfer, and the loop gain           20%         0.32 (ff_cold, g)
pole          trim gate's settling to 0.05% after a step       factor 1.5  0.74 (ss_hot, up)
settled       injection and leakage as a settled error         0.3 mV      0.79 (ss_cold)
droop         offset store over a ramp, at the stage's input   0.1 mV      0.00 (ss_hot)
gain_floor    lowest g of the mismatch samples                 0.5         0.89 (ss_hot)
gain_ceiling  highest g of the mismatch samples                1.2         0.90 (ff_cold)
============  ===============================================  ==========  ======================

gm_t and gm_e are ``gm`` rows (20%). The trim path's step from the lowest to the highest calibrated ratio settles in 104 to 286 ns. The prediction takes the pole of the current the gate settles to over the last n U_T of its move, because the diode answers a large step faster, and gives 123 to 332 ns. Every NMOS mirror output of both cells keeps at least 50 mV of saturation margin at ss, -40 C and 1.62 V (116 mV at least, on the cascode diode's sink), and each margin is predicted within 30 mV (``margin`` rows, 21 mV at worst on the cascode diode's sink). The auto-zero steers the auxiliary pair almost fully there, so its tail is predicted with the whole current in one device. The transfer runs two masters 10 mV above and below ``vref``, and their mean step of ``vctrl`` is what the switches add alone. ``benches/hold.sp`` lets ``vctrl`` float on C_int for a cycle and the offset store hold from clock 2 to clock 20, after an auto-zero. The transfer's step plus the hold's drift of ``vctrl``, over K_i, is the settled error, -0.24 to -0.04 mV at the CI corners and 0.12 mV at ff and 125 C. The drift alone is 1 uV of settled error at ff and 125 C, and the store's drift at the stage's input stays under 0.1 uV at every corner. Both nodes are reached only by transmission gates of 0.5 um, whose NMOS and PMOS junctions leak in opposite directions, and the kit's models give little junction leakage.

At ss, -40 C and 1.62 V the transfer fails. The sense switch's NMOS has 0.72 V of gate drive against a threshold near 0.85 V with body effect, and the follower can't hold the dummy node, so no charge moves and ``vctrl`` wanders. The test ``loop-headroom-1`` is a listed miss. The bias margins hold there.

Note that ngspice applies no temperature coefficient to ``res_xhigh_po``, because the kit writes its body as a voltage-dependent resistor. The model card's tc1 of about -2.5e-3 / K would raise gm_t by about a quarter at 125 C, which the simulations here do not see.

Window
------

The window is not built yet. A first design was simulated outside CI, as a prototype that is not part of the project, on the integrator with its follower's mirror gate brought out as a port. Each side copies the follower's mirror current, which carries half the follower's tail less half of what the gm stage drives into the dummy node. While ``sample`` is low an NMOS stores that current on its gate. From the rise of ``sample`` to the rise of ``integr`` the side integrates the change against a threshold current of gm_e delta / 2 on its own node, and a comparator, a gain stage and a flip-flop take the sign on the strobe. The copies' mismatch is stored with the current, so only the threshold current and the switches set delta.

Bisection over the master's error gave thresholds of 3.9 to 4.3 mV above ``vref`` and 2.4 to 5.6 mV below it at the four CI corners, where the band is 2.0 to 5.4 mV. Three things are in the way:

- When ``sample`` rises, ``vsense`` dips by about 80 mV for a nanosecond, with 1 ns edges. The dummy that gives back the sense switch's channel charge is driven from the integrator's own inverter, and it lets go before the ramp cell's switch has closed. The gm stage saturates its follower, and the window integrates that, which puts its centre about 0.9 mV above ``vref`` with no threshold current at all.
- The switches that release the store and steer the threshold currents throw their channel charge onto the sides' nodes.
- At ss, -40 C the lower threshold reads 5.6 mV. A ``.dc`` sweep of ``vsense`` moves the mirror current by 88% of gm_e / 2 per volt at tt and at ss, -40 C alike, but in the transient at ss, -40 C the current has reached only 83% of its static change at the strobe, so the path through the follower is slow there. Why the lower side suffers more is not isolated.

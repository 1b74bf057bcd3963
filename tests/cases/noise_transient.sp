* Transient noise of the shared current: trrandom sources into ideal capacitors, one window a ramp
* trnoise.test fills the placeholders and runs the deck in build/runs.

* white part
Iwhite 0 ramp dc 0 trrandom(2 $STEP 0 $WHITE)

* 1/f part, one low-pass a decade from 1 kHz (3) to 10 MHz (7)
* Each filter carries its current as the voltage across 1 ohm. Two G copy that current, one
* to the ramp node and one to a capacitor of its own (flicker), which integrates the 1/f part
* alone from the same draw.
Idecade3 0 decade3 dc 0 trrandom(2 $STEP 0 $DECADE3)
Rdecade3 decade3 0 1
Cdecade3 decade3 0 $TAU3
Gdecade3 0 ramp decade3 0 1
Gflicker3 0 flicker decade3 0 1

Idecade4 0 decade4 dc 0 trrandom(2 $STEP 0 $DECADE4)
Rdecade4 decade4 0 1
Cdecade4 decade4 0 $TAU4
Gdecade4 0 ramp decade4 0 1
Gflicker4 0 flicker decade4 0 1

Idecade5 0 decade5 dc 0 trrandom(2 $STEP 0 $DECADE5)
Rdecade5 decade5 0 1
Cdecade5 decade5 0 $TAU5
Gdecade5 0 ramp decade5 0 1
Gflicker5 0 flicker decade5 0 1

Idecade6 0 decade6 dc 0 trrandom(2 $STEP 0 $DECADE6)
Rdecade6 decade6 0 1
Cdecade6 decade6 0 $TAU6
Gdecade6 0 ramp decade6 0 1
Gflicker6 0 flicker decade6 0 1

Idecade7 0 decade7 dc 0 trrandom(2 $STEP 0 $DECADE7)
Rdecade7 decade7 0 1
Cdecade7 decade7 0 $TAU7
Gdecade7 0 ramp decade7 0 1
Gflicker7 0 flicker decade7 0 1

Cramp ramp 0 $CAPACITANCE
Cflicker flicker 0 $CAPACITANCE

* ngspice 45 seeds trrandom from this option only. With set rndseed in the control section
* instead, two runs of the deck draw different values.
.option seed=$SEED

* The capacitors are never reset. The end point of ramp k is v(ramp) at (k + 1) T less v(ramp)
* at k T, which is the charge an ideal reset would leave, with no switch edges to resolve and
* no reset that could silently fail to happen. The nodes have no DC path, so the run starts with uic.
.control
set num_threads=1
set filetype=ascii

* samples at every T
tran $RAMP $STOP 0 $STEP uic
linearize v(ramp) v(flicker)
write transient.raw v(ramp) v(flicker)
.endc
.end

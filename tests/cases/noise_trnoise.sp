* Transient noise of the shared current: trnoise into an ideal capacitor, one window a ramp
* trnoise.test fills the placeholders (trnoise's NA, NT and NAMP, the capacitance, the ramp
* time and the end time) and runs the deck in build/runs.
Inoise 0 ramp dc 0 trnoise($WHITE $STEP 1 $FLICKER)
Cramp ramp 0 $CAPACITANCE

* The capacitor is never reset. The end point of ramp k is v(ramp) at (k + 1) T less v(ramp)
* at k T, which is the charge an ideal reset would leave, with no switch edges to resolve and
* no reset that could silently fail to happen. The node has no DC path, so the run starts with uic.
.control
set num_threads=1

* ngspice 45 does not take this seed for trnoise (two runs with it draw different noise), so
* every run is a new draw and the tolerances in trnoise.test are statistical.
set rndseed=7
set filetype=ascii

* samples at every T
tran $RAMP $STOP 0 $STEP uic
linearize v(ramp)
write trnoise.raw v(ramp)
.endc
.end

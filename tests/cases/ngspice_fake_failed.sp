fake run with a failed measurement that exits 0
* say: x = 1
* say:  meas tran t90 when v(vout)=0.81 failed!
* exit: 0
.end

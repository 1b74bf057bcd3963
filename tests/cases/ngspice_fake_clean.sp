fake run with a clean log that exits 0
* say: x = 1
* say: x = 2.5e-3
* exit: 0
.end

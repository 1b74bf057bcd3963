fake run that exits 1 with a clean log
* say: x = 1
* exit: 1
.end

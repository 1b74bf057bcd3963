fake run with a missing model that exits 0
* say: warning, can't find model 'nokit_fet' from line
* say: x = 1
* exit: 0
.end

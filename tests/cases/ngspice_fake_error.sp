fake run that prints an error line and exits 0
* say: x = 1
* say: Error: unknown subckt: xbad
* exit: 0
.end

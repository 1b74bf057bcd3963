fake run that prints nothing and exits 0
* exit: 0
.end

fake run that was interrupted and exits 0
* say: x = 1
* say: Simulation interrupted due to error!
* exit: 0
.end

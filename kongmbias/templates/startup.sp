* startup bench of @top@: zero state and start-up time, both against the running state
Xdut @ports@ @top@
.param start = 0
Vdd VDD 0 dc {vdd} pwl(0 {start == 2 ? 0 : vdd} 10u {vdd})
@loads@
.ic @states@

.option method=gear

.control
* running state: held at the seeds for the operating point, then settled with the supply held
tran 20n @settle@u
@running@

* zero-current state: held off for the operating point, then released with the supply held
alterparam start = 1
reset
tran 20n @length@u
@zero@

* supply ramp with every node at zero
alterparam start = 2
reset
tran 20n @length@u uic
@ramp@
.endc
.end

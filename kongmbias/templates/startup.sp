* startup bench of @top@: zero state and start-up time, both against the running state
Xdut @ports@ @top@
.param start = 0
Vdd VDD 0 dc {vdd} pwl(0 {start == 2 ? 0 : vdd} 10u {vdd})
@loads@

* seeds: the engine's operating points, weighted to the run's corner, temperature and supply
@seeds@
.ic @states@

* KLU is several times faster than the default solver on the extracted block's RC pieces. A tighter reltol keeps
* the ramp's Newton steps from landing in the spurious state that the xhigh_po card's voltage term allows.
.option method=gear klu reltol=@reltol@

.control
@corner@

* running state: held at the seeds of the run's condition, then settled with the supply held
@select@
tran @step@n @settle@u
@running@

* zero-current state: held off for the operating point, then released with the supply held
alterparam start = 1
reset
tran @step@n @length@u
@zero@

* supply ramp with every node at zero
alterparam start = 2
reset
tran @step@n @length@u uic
@ramp@
.endc
.end

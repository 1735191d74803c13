* @bench@ bench of @top@: @title@
@includes@
Xdut @ports@ @top@
Vdd VDD 0 {vdd}
@loads@

* replica of n1, finger by finger, held at the voltages of n1's gate, drain and source with its body at ground
@replica@

* seeds: the engine's operating points, weighted to the run's corner, temperature and supply
@seeds@
.ic @running_state@

* @reason@
.option method=gear klu reltol=@reltol@

.control
@corner@

* running state: held at the seeds of the run's condition, then settled with the supply held
@select@
* ngspice keeps an @m vector only when it is saved before the run
save all @saved@
tran @step@n @settle@u
@running@
@figures@
.endc
.end

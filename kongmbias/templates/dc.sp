* dc bench of @top@: reference current delivered at each tap, divided by its ratio
Xdut @ports@ @top@
Vdd VDD 0 {vdd}
@loads@

* seeds: the engine's operating points, weighted to the run's corner, temperature and supply
@seeds@
.ic @running_state@

* KLU is several times faster than the default solver on the extracted block's RC pieces
.option method=gear klu

.control
@corner@

* running state: held at the seeds of the run's condition, then settled with the supply held
@select@
tran @step@n @settle@u
@running@
@figures@
.endc
.end

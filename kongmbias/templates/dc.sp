* dc bench of @top@: reference current delivered at each tap, divided by its ratio
Xdut @ports@ @top@
Vdd VDD 0 {vdd}
@loads@
.ic @running_state@

.option method=gear

.control
* running state: held at the seeds for the operating point, then settled with the supply held
tran 20n @settle@u
@running@
@figures@
.endc
.end

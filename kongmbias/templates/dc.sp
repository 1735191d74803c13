* dc bench of @top@: reference current delivered at each tap, divided by its ratio
Xdut @ports@ @top@
Vdd VDD 0 {vdd}
@loads@
.ic @running_state@

* KLU is several times faster than the default solver on the extracted block's RC pieces
.option method=gear klu

.control
* running state: held at the seeds for the operating point, then settled with the supply held
tran @step@n @settle@u
@running@
@figures@
.endc
.end

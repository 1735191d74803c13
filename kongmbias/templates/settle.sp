* @bench@ bench of @top@: @title@
Xdut @ports@ @top@
Vdd VDD 0 {vdd}
@loads@

* seeds: the engine's operating points, weighted to the run's corner, temperature and supply
@seeds@
.ic @running_state@

* KLU is several times faster than the default solver on the extracted block's RC pieces. A tighter reltol keeps
* the ramp's Newton steps from landing in the spurious state that the xhigh_po card's voltage term allows.
.option method=gear klu reltol=@reltol@

.control
@corner@

* running state: held at the seeds of the run's condition, then settled with the supply held
@select@
tran @step@n @settle@u
@running@
@figures@
.endc
.end

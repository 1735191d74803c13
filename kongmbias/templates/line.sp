* line bench of @top@: tap currents and supply current settled at @supplies@ V
Xdut @ports@ @top@
Vdd VDD 0 {vdd}
@loads@

* seeds: the engine's operating points, weighted to the run's corner, temperature and supply
@seeds@
.ic @running_state@

* solver and tolerance as in the dc bench
.option method=gear klu reltol=@reltol@

.control
@corner@

* Each supply point is a running state of its own, held at the seeds of that supply and settled.
@points@
.endc
.end

* sizing report of @top@: n1's gm and current and the drop on the resistor, at each temperature
Xdut @ports@ @top@
Vdd VDD 0 {vdd}
@loads@

* seeds: the engine's operating points, weighted to the run's corner, temperature and supply
@seeds@
.ic @running_state@

.option method=gear klu reltol=@reltol@

.control
@corner@

* The reset that evaluates the seeds anew also drops a temperature set by option, so the option follows it.
foreach temperature @temperatures@
  @select@
  option temp=$temperature
  tran @step@n @settle@u
  @running@
  @figures@
  destroy all
end
.endc
.end

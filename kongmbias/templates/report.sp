* sizing report of @top@: n1's gm and current and the drop on the resistor, at each temperature
Xdut @ports@ @top@
Vdd VDD 0 {vdd}
@loads@
.ic @running_state@

.option method=gear klu

.control
foreach temperature @temperatures@
  option temp=$temperature
  tran @step@n @settle@u
  @running@
  @figures@
  destroy all
end
.endc
.end

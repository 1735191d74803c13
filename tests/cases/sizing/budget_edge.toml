# The general configuration at 11.3 uA and just inside the supply budget.

name = "budget_edge"
top = "gmbias_budget_edge"
kit = "sky130"

[supply]
vdd_v = 1.8

[reference]
current_ua = 11.3
gm_us = 208.0

[[tap]]
name = "NBIAS0"
kind = "nbias"
ratio = 0.5

[[tap]]
name = "NBIAS1"
kind = "nbias"
ratio = 0.5

[[tap]]
name = "PBIAS0"
kind = "pbias"
ratio = 0.5
receiver = { w_um = 4.0, l_um = 1.0, fingers = 4 }

[[tap]]
name = "PBIAS1"
kind = "pbias"
ratio = 0.5
receiver = { w_um = 4.0, l_um = 1.0, fingers = 4 }

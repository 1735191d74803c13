# The general configuration at 15.0 uA and over the supply budget with every candidate.

name = "over_budget"
top = "gmbias_over_budget"
kit = "sky130"

[supply]
vdd_v = 1.8

[reference]
current_ua = 15.0
gm_us = 260.0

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

# The general configuration at 10.0 uA and 222 uS, just inside what the centred current reaches.

name = "gm_222"
top = "gmbias_gm_222"
kit = "sky130"

[supply]
vdd_v = 1.8

[reference]
current_ua = 10.0
gm_us = 222.0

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

# An adc-bias block at 20 uA with taps at 0.125, sized outside CI for the mismatch study.

name = "adc_20ua"
top = "gmbias_adc_20ua"
kit = "sky130"

[supply]
vdd_v = 1.8

[reference]
current_ua = 20.0
gm_us = 300.0

[[tap]]
name = "NBIAS0"
kind = "nbias"
ratio = 0.125

[[tap]]
name = "NBIAS1"
kind = "nbias"
ratio = 0.125

[[tap]]
name = "PBIAS0"
kind = "pbias"
ratio = 0.125
receiver = { w_um = 4.0, l_um = 1.0, fingers = 4 }

[[tap]]
name = "PBIAS1"
kind = "pbias"
ratio = 0.125
receiver = { w_um = 4.0, l_um = 1.0, fingers = 4 }

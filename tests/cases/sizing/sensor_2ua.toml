# A sensor-bias block at 2 uA with taps at 1, sized outside CI for the mismatch study.

name = "sensor_2ua"
top = "gmbias_sensor_2ua"
kit = "sky130"

[supply]
vdd_v = 1.8

[reference]
current_ua = 2.0
gm_us = 37.0

[[tap]]
name = "NBIAS0"
kind = "nbias"
ratio = 1.0

[[tap]]
name = "NBIAS1"
kind = "nbias"
ratio = 1.0

[[tap]]
name = "PBIAS0"
kind = "pbias"
ratio = 1.0
receiver = { w_um = 4.0, l_um = 1.0, fingers = 2 }

[[tap]]
name = "PBIAS1"
kind = "pbias"
ratio = 1.0
receiver = { w_um = 4.0, l_um = 1.0, fingers = 2 }

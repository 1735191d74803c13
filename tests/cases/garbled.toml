name = "general"
top = "gmbias_general
kit = "sky130"

[supply
vdd_v = 1.8

* run at ss, 1.62 V, 27 C
.option seed=2 
.temp 27

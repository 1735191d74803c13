* run at tt, 1.8 V, 27 C
.option seed=1 
.temp 27
.param vdd=1.8

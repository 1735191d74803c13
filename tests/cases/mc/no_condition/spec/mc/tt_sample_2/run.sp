* run at tt
.option seed=2 
.temp 27

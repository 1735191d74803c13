[[spec]]
name = "iref_mismatch"
figure = "mc.itap_norm_ua"
min = 7
max = 13

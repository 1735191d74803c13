[[spec]]
name = "iref_mismatch"
figure = "mc.itap_norm_ua"
min = 7
about = "reference current under mismatch"

[[spec]]
name = "iref"
figure = "dc.iref_ua"
min = 7
max = 13
about = "reference current"

# Test input: a sizes file naming the kit nokit, which this machine does not have.
kit = "nokit"

[gyrator.m1]
model = "sg13_lv_nmos"
w_um = 120.0
l_um = 0.13
ng = 24

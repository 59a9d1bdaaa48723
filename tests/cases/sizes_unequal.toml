# Test input: a gyrator with every size different, so that a swapped device or key shows.
kit = "ihp-sg13g2"

[gyrator.m1]
model = "sg13_lv_nmos"
w_um = 30.0
l_um = 0.15
ng = 6

[gyrator.m2]
model = "sg13_lv_nmos"
w_um = 48.0
l_um = 0.18
ng = 8

[gyrator.rf]
model = "rppd"
w_um = 0.7
l_um = 11.5
b = 0

[gyrator.bias]
i_m1_ma = 0.3
i_m2_ma = 0.45

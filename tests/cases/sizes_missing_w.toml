# Test input: M1 has no width.
kit = "ihp-sg13g2"

[gyrator.m1]
model = "sg13_lv_nmos"
l_um = 0.13
ng = 24

[gyrator.m2]
model = "sg13_lv_nmos"
w_um = 120.0
l_um = 0.13
ng = 24

[gyrator.rf]
model = "rppd"
w_um = 0.5
l_um = 15.0
b = 0

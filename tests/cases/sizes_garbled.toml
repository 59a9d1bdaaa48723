# Test input: a sizes file that is not valid TOML (unclosed table header, bare word).
kit = "ihp-sg13g2"

[gyrator.m1
model = sg13_lv_nmos
w_um = 120.0

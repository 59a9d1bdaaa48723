# Misses

Tests kept as strict xfail because the product code is wrong. Each passes once the code is fixed, and then its
xfail mark goes.

| Test | What the code does |
|------|--------------------|
| `test_op.py::test_model_against_ngspice_ac_at_two_points[vco.toml]` | `hopline.op.to_params` gives the model one Cin, Cout and Cgd, the means of M1's and M2's, as the paper takes them equal. At the core's first sizes (sizes/vco_first.toml) M1's Cin is 227 fF and M2's 34 fF (tt), so the mean of 131 fF is far from both. The model then gives Re(Z) of +0.16 Ohm at 1 GHz where ngspice's AC gives -5.2 Ohm, and Im(Z) of 89 Ohm where the AC gives 37 Ohm. The sizing loop's sizes, now in sizes/vco.toml, fail it too. The gyrator's first sizes, with the two devices' Cin within 12%, pass. |
| `test_vco_map_grid.py::test_the_real_map_keeps_to_the_ideal_within_the_grid` at tt_hot, ss_cold, ss_hot, ff_cold, ff_hot, ss_cold_bcs, ss_hot_bcs, ff_cold_wcs, ff_hot_wcs, sf_hot and fs_hot | The committed bias and tuning amplifier (cells/bias.spice, cells/tune_amp.spice) give a VCTRL that stands up to 0.099 V of Vtune off the sizing benches' ideal map (ss_hot_bcs, Vtune 0.9 V) and a load current up to 65 uA off it (ss_hot_bcs), against the loop's 0.05 V and 10 uA. The two constant-gm loops follow the resistor corner as about R^-1.25 where the ideal map's currents go as R^-1.6, and the replica of the tuning source sits at VDS = VCTRL where the core's sources sit at V(X). "The VCO", section "The real map against the ideal one", gives each corner's figures. |

# Misses

Tests kept as strict xfail because the product code is wrong. Each passes once the code is fixed, and then its
xfail mark goes.

| Test | What the code does |
|------|--------------------|
| `test_op.py::test_model_against_ngspice_ac_at_two_points[vco.toml]` | `hopline.op.to_params` gives the model one Cin, Cout and Cgd, the means of M1's and M2's, as the paper takes them equal. At the core's first sizes (sizes/vco_first.toml) M1's Cin is 227 fF and M2's 34 fF (tt), so the mean of 131 fF is far from both. The model then gives Re(Z) of +0.16 Ohm at 1 GHz where ngspice's AC gives -5.2 Ohm, and Im(Z) of 89 Ohm where the AC gives 37 Ohm. The sizing loop's sizes, now in sizes/vco.toml, fail it too. The gyrator's first sizes, with the two devices' Cin within 12%, pass. |

size_sweep: the core with its buffers swept over VCTRL, every device's small-signal figures at each step

* supplies and bias, bench elements only
vddc vddc 0 {vdd}
vdd vdd 0 {vdd}
vctrl vctrl 0 {vctrl}
vvar vvar 0 {vvar}
vbb vbb 0 {vbb}
ibp ibp 0 {i_load_ref}
* i_tail_ref is negative for PMOS tails, so that the current is drawn out of ITAIL
itail vdd itail {i_tail_ref}

xcore xp xn vctrl vvar ibp vddc 0 vco_core
xbuf xp xn outp outn vbb itail vdd 0 vco_buf
cloadp outp 0 {c_load}
cloadn outn 0 {c_load}

* each rppd alone, 0.1 V across it, to read its resistance at this corner; ref is the constant-gm reference's
xrf_probe rf_probe 0 0 rppd w={rf_w} l={rf_l} b={rf_b}
vrf_probe rf_probe 0 0.1
xdamping_probe damping_probe 0 0 rppd w={damping_w} l={damping_l} b={damping_b}
vdamping_probe damping_probe 0 0.1
xgate_probe gate_probe 0 0 rppd w={gate_w} l={gate_l} b={gate_b}
vgate_probe gate_probe 0 0.1
xref_probe ref_probe 0 0 rppd w={ref_w} l={ref_l} b={ref_b}
vref_probe ref_probe 0 0.1

* varactor probe

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
* device figures
op
let rf_ohm = 0.1 / abs(i(vrf_probe))
let damping_ohm = 0.1 / abs(i(vdamping_probe))
let gate_ohm = 0.1 / abs(i(vgate_probe))
let ref_ohm = 0.1 / abs(i(vref_probe))
let tank_f = @c.xcore.xctp.c1[capacitance]
let coupling_f = @c.xbuf.xccp.c1[capacitance]
let decoupling_f = @c.xcore.xcbp.c1[capacitance]
echo "rf_ohm = $&rf_ohm"
echo "damping_ohm = $&damping_ohm"
echo "gate_ohm = $&gate_ohm"
echo "ref_ohm = $&ref_ohm"
echo "tank_f = $&tank_f"
echo "coupling_f = $&coupling_f"
echo "decoupling_f = $&decoupling_f"
* sweep output
.endc
.end

modes_op: operating point of the core with its buffers, for the small-signal roots of each mode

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

* each rppd alone, 0.1 V across it, to read its resistance at this corner
xrf_probe rf_probe 0 0 rppd w={rf_w} l={rf_l} b={rf_b}
vrf_probe rf_probe 0 0.1
xdamping_probe damping_probe 0 0 rppd w={damping_w} l={damping_l} b={damping_b}
vdamping_probe damping_probe 0 0.1
xgate_probe gate_probe 0 0 rppd w={gate_w} l={gate_l} b={gate_b}
vgate_probe gate_probe 0 0.1

* varactor probe

.control
set num_threads=1
option numdgt=9
op
let vctrl_v = v(vctrl)
let rf_ohm = 0.1 / abs(i(vrf_probe))
let damping_ohm = 0.1 / abs(i(vdamping_probe))
let gate_ohm = 0.1 / abs(i(vgate_probe))
let tank_f = @c.xcore.xctp.c1[capacitance]
let coupling_f = @c.xbuf.xccp.c1[capacitance]
let decoupling_f = @c.xcore.xcbp.c1[capacitance]
echo "vctrl_v = $&vctrl_v"
echo "rf_ohm = $&rf_ohm"
echo "damping_ohm = $&damping_ohm"
echo "gate_ohm = $&gate_ohm"
echo "tank_f = $&tank_f"
echo "coupling_f = $&coupling_f"
echo "decoupling_f = $&decoupling_f"
* device figures
.endc
.end

core_cmtied: the core with XP and XN tied, so that the differential mode cannot grow, after 5 mV of common mode on X from its operating point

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
cloadp outp 0 200f
cloadn outn 0 200f
vtie xp xn 0

* the kick, as the block's common-mode bench gives it: X 5 mV over its level, every other node at its DC
* value with X held there
.param vx_op=0.5
.ic v(xp)={vx_op + 5m}

.control
set num_threads=1
option numdgt=9
op
let vx_op_v = v(xp)
echo "vx_op_v = $&vx_op_v"
alterparam vx_op = $&vx_op_v
reset
tran 5p 200n

* the time for the deviation from the end's level to fall tenfold, its last fall through 0.5 mV
let deviation = abs(v(xp) - v(xp)[length(v(xp)) - 1])
meas tran t_fall when deviation=0.5m fall=last
let t_decay_ns = t_fall * 1e9
echo "t_decay_ns = $&t_decay_ns"
.endc
.end

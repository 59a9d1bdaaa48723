core_cmkick: the core with its buffers kicked in common mode only, equal charge into XP and XN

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

* 4 fC into each of XP and XN at 1 ns, well inside small signal
ikickp 0 xp pulse(0 20u 1n 10p 10p 0.2n)
ikickn 0 xn pulse(0 20u 1n 10p 10p 0.2n)

.control
set num_threads=1
option numdgt=9
tran 2p 18n

* the fast roots have died out by 6 ns; the differential mode, grown from rounding, is still far below
let cm = (v(xp) + v(xn)) / 2
let dm = v(xp) - v(xn)
meas tran cm_early pp cm from=6n to=10n
meas tran cm_late pp cm from=14n to=18n
meas tran dm_late pp dm from=14n to=18n
let cm_early_mv = cm_early * 1000
let cm_late_mv = cm_late * 1000
let dm_late_mv = dm_late * 1000
let cm_sigma_per_ns = ln(cm_late / cm_early) / 8
echo "cm_early_mv = $&cm_early_mv"
echo "cm_late_mv = $&cm_late_mv"
echo "dm_late_mv = $&dm_late_mv"
echo "cm_sigma_per_ns = $&cm_sigma_per_ns"
.endc
.end

cmkick: the VCO's common mode after 5 mV on both XP and XN from the enabled operating point, at one Vtune

* supplies and enable, bench elements only
vddc vddc 0 {vdd}
vdd vdd 0 {vdd}
ven en 0 {vdd}
vtune vtune 0 {vtune}
rbias rbias 0 5.2k

xvco vddc vdd 0 en vtune rbias outp outn vco
cloadp outp 0 200f
cloadn outn 0 200f

* the kit's isolbox model has a false operating point with X far below VSS
.nodeset v(xvco.xp)=0.4 v(xvco.xn)=0.4

* the kick: both nodes 5 mV over their level, which the control block reads off the operating point first
.param vx_op=0.5
.ic v(xvco.xp)={vx_op + 5m} v(xvco.xn)={vx_op + 5m}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
op
let vx_op_v = (v(xvco.xp) + v(xvco.xn)) / 2
echo "vx_op_v = $&vx_op_v"
alterparam vx_op = $&vx_op_v
reset
tran 5p 80n
linearize v(xvco.xp) v(xvco.xn)
wrdata cmkick.dat v(xvco.xp) v(xvco.xn)
.endc
.end

core_tran: the differential core with its buffers, 200 fF on each output, started from .ic on XP and XN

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

* the tail device's name follows the followers' type
.csparam follower_pmos = {follower_pmos}

.ic v(xp)={vx_ic + ic_mv * 0.5m} v(xn)={vx_ic - ic_mv * 0.5m}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

* operating point, and the saturation margins of the core's devices
op
* PSP gives vds and vdss of a PMOS as magnitudes; abs() keeps each line right for either type
let load_margin_v = abs(@n.xcore.xmlp.nsg13_lv_pmos[vds]) - abs(@n.xcore.xmlp.nsg13_lv_pmos[vdss])
let tune_margin_v = abs(@n.xcore.xmtp.nsg13_lv_nmos[vds]) - abs(@n.xcore.xmtp.nsg13_lv_nmos[vdss])
let m1_margin_v = abs(@n.xcore.xgp.xm1.nsg13_lv_nmos[vds]) - abs(@n.xcore.xgp.xm1.nsg13_lv_nmos[vdss])
let m2_margin_v = abs(@n.xcore.xgp.xm2.nsg13_lv_nmos[vds]) - abs(@n.xcore.xgp.xm2.nsg13_lv_nmos[vdss])
if follower_pmos
  let tail_margin_v = abs(@n.xbuf.xmtp.nsg13_lv_pmos[vds]) - abs(@n.xbuf.xmtp.nsg13_lv_pmos[vdss])
else
  let tail_margin_v = abs(@n.xbuf.xmtp.nsg13_lv_nmos[vds]) - abs(@n.xbuf.xmtp.nsg13_lv_nmos[vdss])
end
let vx_op_v = v(xp)
let vy_op_v = v(xcore.yp)
let vout_op_v = v(outp)
echo "load_margin_v = $&load_margin_v"
echo "tune_margin_v = $&tune_margin_v"
echo "m1_margin_v = $&m1_margin_v"
echo "m2_margin_v = $&m2_margin_v"
echo "tail_margin_v = $&tail_margin_v"
echo "vx_op_v = $&vx_op_v"
echo "vy_op_v = $&vy_op_v"
echo "vout_op_v = $&vout_op_v"

* transient; the last 40 ns are kept, on an even 5 ps grid, for the trace
tran 5p 160n 120n
linearize v(xp) v(xn) v(outp) v(outn) i(vddc) v(xcore.yp)
wrdata core_tran.dat v(xp) v(xn) v(outp) v(outn) i(vddc) v(xcore.yp)
.endc
.end

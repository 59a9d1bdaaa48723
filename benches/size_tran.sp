size_tran: the core with its buffers, VCTRL and VVAR stepped through the tuning map, 200 fF on each output, started from .ic on XP and XN

* supplies and bias, bench elements only; hopline.stages writes VCTRL's and VVAR's steps under the next line
* tuning steps
vddc vddc 0 {vdd}
vdd vdd 0 {vdd}
vbb vbb 0 {vbb}
ibp ibp 0 {i_load_ref}
* i_tail_ref is negative for PMOS tails, so that the current is drawn out of ITAIL
itail vdd itail {i_tail_ref}

xcore xp xn vctrl vvar ibp vddc 0 vco_core
xbuf xp xn outp outn vbb itail vdd 0 vco_buf
cloadp outp 0 200f
cloadn outn 0 200f

.ic v(xp)={vx_ic + ic_mv * 0.5m} v(xn)={vx_ic - ic_mv * 0.5m}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
* transient
linearize v(xp) v(xn) v(outp) v(outn) i(vddc) v(xcore.yp)
wrdata size_tran.dat v(xp) v(xn) v(outp) v(outn) i(vddc) v(xcore.yp)
let i_core_mean_ma = abs(mean(i(vddc))) * 1000
echo "i_core_mean_ma = $&i_core_mean_ma"
.endc
.end

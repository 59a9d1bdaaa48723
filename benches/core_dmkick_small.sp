core_dmkick_small: the core with its buffers kicked differentially at a fortieth of core_dmkick's charge, its small-signal growth and frequency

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

* 0.01 fC into XP and out of XN at 1 ns, a fortieth of core_dmkick's, for a core that grows out of small
* signal inside the windows on that kick; the tolerances tightened to follow microvolts
ikickp 0 xp pulse(0 0.05u 1n 10p 10p 0.2n)
ikickn xn 0 pulse(0 0.05u 1n 10p 10p 0.2n)

.control
set num_threads=1
option reltol=1e-6 vntol=1e-9
option numdgt=9
tran 1p 8n

* the growth and frequency while the swing is still small
let dm = v(xp) - v(xn)
meas tran dm_early pp dm from=2n to=3.5n
meas tran dm_late pp dm from=4n to=5.5n
meas tran t_cycles trig dm val=0 rise=1 td=2n targ dm val=0 rise=7 td=2n
let dm_early_mv = dm_early * 1000
let dm_late_mv = dm_late * 1000
let dm_sigma_per_ns = ln(dm_late / dm_early) / 2
let f_small_ghz = 6 / t_cycles / 1e9
echo "dm_early_mv = $&dm_early_mv"
echo "dm_late_mv = $&dm_late_mv"
echo "dm_sigma_per_ns = $&dm_sigma_per_ns"
echo "f_small_ghz = $&f_small_ghz"

* Y's and the output's amplitudes against X's over the seven cycles; rms, since a growing swing's peaks at
* nodes of another phase fall at other points of the envelope
let dm_y = v(xcore.yp) - v(xcore.yn)
let dm_out = v(outp) - v(outn)
meas tran t_start when dm=0 rise=1 td=2n
meas tran t_end when dm=0 rise=7 td=2n
meas tran dm_x_rms rms dm from=$&t_start to=$&t_end
meas tran dm_y_rms rms dm_y from=$&t_start to=$&t_end
meas tran dm_out_rms rms dm_out from=$&t_start to=$&t_end
let y_over_x = dm_y_rms / dm_x_rms
let out_over_x = dm_out_rms / dm_x_rms
echo "y_over_x = $&y_over_x"
echo "out_over_x = $&out_over_x"
.endc
.end

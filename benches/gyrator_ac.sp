* gyrator_ac: Zin of the grounded gyrator by ngspice AC, a 1 A AC current into X and v(X) read back
.include header.sp
.csparam f_start_hz={f_start_hz}
.csparam f_stop_hz={f_stop_hz}
.csparam points={points}
.csparam job={job}

vddc vddc 0 {vdd}
xdut x y vddc 0 gyrator
* M1's load and the tuning source, ideal as in the gyrator paper, section II
iload vddc y {i_m1}
itune x 0 {i_m2}
* with 1 A into X, v(X) in volts is Zin in Ohm
iac 0 x dc 0 ac 1

* Rf alone, 0.1 V across it; postsim as the cell under test has it
xrf_probe rp 0 0 rppd w={rf_w} l={rf_l} b={rf_b} postsim={rf_postsim}
vrf_probe rp 0 0.1

.control
set num_threads=1
set numdgt=15
op
let rf = 0.1 / abs(i(vrf_probe))
echo "rf_ohm = $&rf"
ac lin $&points $&f_start_hz $&f_stop_hz
let points_run = length(frequency)
echo "points = $&points_run"
* one file a job, since a worker's run folder serves many jobs; columns f_hz, Re and Im of Zin in Ohm
wrdata zin_$&job v(x)
.endc
.end

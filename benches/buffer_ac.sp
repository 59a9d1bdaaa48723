buffer_ac: the buffers' gain and input load at 1.5 and 1.9 GHz, 200 fF on each output, driven differentially at XP and XN

vdd vdd 0 {vdd}
vbb vbb 0 {vbb}
* i_tail_ref is negative for PMOS tails, so that the current is drawn out of ITAIL
itail vdd itail {i_tail_ref}

* X's DC level does not reach the AC-coupled gates; 1 V differential
vxp xp 0 dc 0.5 ac 0.5
vxn xn 0 dc 0.5 ac 0.5 180
xbuf xp xn outp outn vbb itail vdd 0 vco_buf
cloadp outp 0 200f
cloadn outn 0 200f

.control
set num_threads=1
op
* five points, 1.5 to 1.9 GHz; ngspice gives one point for lin 2
ac lin 5 1.5e9 1.9e9

* gain, and the admittance that each buffer input puts on X
let gain = abs(v(outp) - v(outn))
let admittance = -i(vxp) / 0.5
let cin_ff = imag(admittance) / (2 * pi * frequency) * 1e15
let gin_us = real(admittance) * 1e6
let gain_1g5 = gain[0]
let gain_1g9 = gain[4]
let cin_1g9_ff = cin_ff[4]
let gin_1g9_us = gin_us[4]
echo "gain_1g5 = $&gain_1g5"
echo "gain_1g9 = $&gain_1g9"
echo "cin_1g9_ff = $&cin_1g9_ff"
echo "gin_1g9_us = $&gin_1g9_us"
.endc
.end

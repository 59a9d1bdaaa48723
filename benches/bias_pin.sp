bias_pin: the bias with the board's resistor and a capacitance on RBIAS, from a 1 ns supply ramp

* supplies and enable ramp together; the board's resistor and capacitance sit behind a sense source
vdd vdd 0 pwl(0 0 1n {vdd})
ven en 0 pwl(0 0 1n {vdd})
vpin rbias board 0
rbias board 0 5.2k
cpin board 0 {cpin}

xbias en rbias ibp itail nbt npr vdd 0 bias

* loads as the block has them: the core's diode at IBP and the buffers' at ITAIL
xmcore ibp ibp vdd vdd sg13_lv_pmos w=4.77u l=0.33u ng=3 m=1
xmbuf itail itail vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1 m=1

.control
set num_threads=1
option numdgt=9
* gear: trapezoidal integration rings step to step in the 10 pF current
option method=gear
tran 0.1n 6u 0 0.5n uic
* the loop current is the current out of B's source into the board
meas tran i_pin_max max i(vpin) from=5.4u to=5.9u
meas tran i_pin_min min i(vpin) from=5.4u to=5.9u
meas tran i_pin_mean avg i(vpin) from=5.4u to=5.9u
let ripple_ua = (i_pin_max - i_pin_min) * 1e6
let loop_current_ua = i_pin_mean * 1e6
echo "ripple_ua = $&ripple_ua"
echo "loop_current_ua = $&loop_current_ua"
.endc
.end

bias_pin_vco: the VCO started from EN with the board's resistor and a capacitance on RBIAS, 200 fF on each output

* supplies, Vtune and the board's parts, bench elements only; EN rises from 1 to 2 ns
vddc vddc 0 {vdd}
vdd vdd 0 {vdd}
ven en 0 pwl(0 0 1n 0 2n {vdd})
vtune vtune 0 {vtune}
rbias rbias 0 5.2k
cpin rbias 0 {cpin}

xvco vddc vdd 0 en vtune rbias outp outn vco
cloadp outp 0 200f
cloadn outn 0 200f

* A symmetric circuit with no noise would leave the differential mode at rest, so 20 uA for 1 ns into XP
* at EN starts it.
ikick 0 xvco.xp pulse(0 20u 2n 0.1n 0.1n 1n)

* the kit's isolbox model has a false operating point with X far below VSS
.nodeset v(xvco.xp)=0.4 v(xvco.xn)=0.4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
tran 5p 602n
* the resistor's current over the last 100 ns, the loop current once the bias holds still
meas tran v_pin_mean avg v(rbias) from=502n to=602n
let loop_current_ua = v_pin_mean / 5.2k * 1e6
echo "loop_current_ua = $&loop_current_ua"
linearize v(xvco.xp) v(xvco.xn) v(outp) v(outn)
wrdata bias_pin_vco.dat v(xvco.xp) v(xvco.xn) v(outp) v(outn)
.endc
.end

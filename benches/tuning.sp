tuning: the VCO over Vtune 0.1 to 1.1 V in 0.05 V steps, one transient from .ic, 200 fF on each output

* supplies and enable, bench elements only; RBIAS's resistor stands for the board's, unused with the rppd reference
vddc vddc 0 {vdd}
vdd vdd 0 {vdd}
ven en 0 {vdd}
rbias rbias 0 5.2k

* Vtune: the first point held 100 ns for the start, each later one 30 ns, 1 ns ramps
vtune vtune 0 pwl(
+ 0 0.1 100n 0.1 101n 0.15 130n 0.15 131n 0.2 160n 0.2
+ 161n 0.25 190n 0.25 191n 0.3 220n 0.3 221n 0.35 250n 0.35
+ 251n 0.4 280n 0.4 281n 0.45 310n 0.45 311n 0.5 340n 0.5
+ 341n 0.55 370n 0.55 371n 0.6 400n 0.6 401n 0.65 430n 0.65
+ 431n 0.7 460n 0.7 461n 0.75 490n 0.75 491n 0.8 520n 0.8
+ 521n 0.85 550n 0.85 551n 0.9 580n 0.9 581n 0.95 610n 0.95
+ 611n 1 640n 1 641n 1.05 670n 1.05 671n 1.1 700n 1.1)

xvco vddc vdd 0 en vtune rbias outp outn vco
cloadp outp 0 200f
cloadn outn 0 200f

* the kit's isolbox model has a false operating point with X far below VSS
.nodeset v(xvco.xp)=0.4 v(xvco.xn)=0.4

* the start: 40 mV across the core's nodes about their usual level
.ic v(xvco.xp)=0.52 v(xvco.xn)=0.48

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
tran 5p 700n
linearize v(xvco.xp) v(xvco.xn) v(outp) v(outn) i(vddc) i(vtune)
wrdata tuning.dat v(xvco.xp) v(xvco.xn) v(outp) v(outn) i(vddc) i(vtune)
let tuning_points = 21
echo "tuning_points = $&tuning_points"
* VTUNE's DC current over the same grid; the transient's window would read the pairs' settling as current
dc vtune 0.1 1.1 0.05
let i_vtune_max_na = vecmax(abs(i(vtune))) * 1e9
echo "i_vtune_max_na = $&i_vtune_max_na"
.endc
.end

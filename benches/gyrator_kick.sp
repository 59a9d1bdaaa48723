* gyrator_kick: one gyrator with a load on X, kicked, as each side of the core sees common mode
.include header.sp

vddc vddc 0 {vdd}
xdut x y vddc 0 gyrator
iload vddc y {i_m1}
itune x 0 {i_m2}
cload x 0 {cload}

* 4 fC into X, well inside small signal
ikick 0 x pulse(0 20u 1n 10p 10p 0.2n)

.control
set num_threads=1
tran 2p 41n
meas tran early pp v(x) from=2n to=7n
meas tran late pp v(x) from=36n to=41n
let early_mv = early * 1000
let late_mv = late * 1000
let growth = late / early
echo "early_mv = $&early_mv"
echo "late_mv = $&late_mv"
echo "growth = $&growth"
.endc
.end

Charge sharing of hvd_pch, instances 0 to 3; written by heavyoxide/benches.py, do not edit
* Each instance runs two cycles: any legal vector, then one that holds a dynamic node high.
* Data inputs move in precharge; the carry ins pulse 0.5 ns after EVAL, as from a domino stage.
* Each held output is measured through the second evaluate phase.

* SOLVER
.option klu

* SUPPLY AND EVAL
VDD vdd 0 {vdd}
VEV eval 0 PULSE(0 {vdd} 1n 0.1n 0.1n 2.9n 8n 2)

* INPUT WAVES: w<first><second> early, l<first><second> late
Vw00 w00 0 PWL(0 0)
Vw01 w01 0 PWL(0 0 6n 0 6.1n {vdd})
Vw10 w10 0 PWL(0 {vdd} 6n {vdd} 6.1n 0)
Vw11 w11 0 PWL(0 {vdd})
Vl00 l00 0 PWL(0 0)
Vl01 l01 0 PWL(0 0 9.5n 0 9.6n {vdd} 12.5n {vdd} 12.6n 0)
Vl10 l10 0 PWL(0 0 1.5n 0 1.6n {vdd} 4.5n {vdd} 4.6n 0)
Vl11 l11 0 PWL(0 0 1.5n 0 1.6n {vdd} 4.5n {vdd} 4.6n 0 9.5n 0 9.6n {vdd} 12.5n {vdd} 12.6n 0)

* INSTANCES
* 0: hvd_pch A=0, then A=0
X0 w00 eval o0_y vdd 0 hvd_pch
C0_y o0_y 0 2f
* 1: hvd_pch A=1, then A=0
X1 w10 eval o1_y vdd 0 hvd_pch
C1_y o1_y 0 2f

* EVALUATION WITH AND WITHOUT KEEPER
* 2, 3: hvd_pch A=1, Y free and held high
X2 vdd eval o2_y vdd 0 hvd_pch
X3 vdd eval o3_y vdd 0 hvd_pch
VK3 o3_y 0 {vdd}
C2_y o2_y 0 2f

.control
set num_threads=1
save v(vdd) v(eval) v(o0_y) v(x0.x) v(o1_y) v(x1.x) v(x2.x) v(x3.x)
tran 50p 12n
let vs = v(vdd)[0]
let half = vs / 2
meas tran top0_y MAX v(o0_y) FROM=9n TO=12n
meas tran base0_y FIND v(o0_y) AT=9n
meas tran low0_y MIN v(x0.x) FROM=9n TO=12n
let glitch0_y = 100 * (top0_y - base0_y) / vs
let droop0_y = 100 * (vs - low0_y) / vs
echo "glitch_0_y = $&glitch0_y"
echo "droop_0_y = $&droop0_y"
meas tran top1_y MAX v(o1_y) FROM=9n TO=12n
meas tran base1_y FIND v(o1_y) AT=9n
meas tran low1_y MIN v(x1.x) FROM=9n TO=12n
let glitch1_y = 100 * (top1_y - base1_y) / vs
let droop1_y = 100 * (vs - low1_y) / vs
echo "glitch_1_y = $&glitch1_y"
echo "droop_1_y = $&droop1_y"
meas tran tk2_y TRIG v(eval) VAL=$&half RISE=1 TARG v(x2.x) VAL=$&half FALL=1
meas tran wk2_y WHEN v(x2.x)=$&half FALL=1
let beforek2_y = wk2_y - 10p
let afterk2_y = wk2_y + 10p
meas tran ak2_y FIND v(x2.x) AT=$&beforek2_y
meas tran bk2_y FIND v(x2.x) AT=$&afterk2_y
let dk2_y = bk2_y - ak2_y
meas tran tn2_y TRIG v(eval) VAL=$&half RISE=1 TARG v(x3.x) VAL=$&half FALL=1
meas tran wn2_y WHEN v(x3.x)=$&half FALL=1
let beforen2_y = wn2_y - 10p
let aftern2_y = wn2_y + 10p
meas tran an2_y FIND v(x3.x) AT=$&beforen2_y
meas tran bn2_y FIND v(x3.x) AT=$&aftern2_y
let dn2_y = bn2_y - an2_y
let ratio2_y = 1 - dk2_y / dn2_y
let slowdown2_y = 100 * (tk2_y / tn2_y - 1)
echo "ratio_2_y = $&ratio2_y"
echo "slowdown_2_y = $&slowdown2_y"
echo "held_outputs = 2"
echo "evaluations = 1"
rusage time
.endc
.end

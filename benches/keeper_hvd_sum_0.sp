Keeper hold of hvd_sum at 125 C, instances 14 to 22; written by heavyoxide/benches.py, do not edit
* Each instance holds one input vector through an evaluate phase of 1 ms. Its held outputs
* and their dynamic nodes are measured from 1 us after EVAL rises to the end.

* SOLVER
.option klu

* SUPPLY AND EVAL
VDD vdd 0 {vdd}
VEV eval 0 PWL(0 0 1e-06 0 1.0001e-06 {vdd})

* INSTANCES
* 14: hvd_sum A=0 A_N=1 B=0 B_N=1 C0I=0 C1I=0
X14 0 vdd 0 vdd 0 0 eval o14_s vdd 0 hvd_sum
C14_s o14_s 0 2f
* 15: hvd_sum A=0 A_N=1 B=0 B_N=1 C0I=1 C1I=0
X15 0 vdd 0 vdd vdd 0 eval o15_s vdd 0 hvd_sum
C15_s o15_s 0 2f
* 16: hvd_sum A=0 A_N=1 B=1 B_N=0 C0I=0 C1I=0
X16 0 vdd vdd 0 0 0 eval o16_s vdd 0 hvd_sum
C16_s o16_s 0 2f
* 17: hvd_sum A=0 A_N=1 B=1 B_N=0 C0I=0 C1I=1
X17 0 vdd vdd 0 0 vdd eval o17_s vdd 0 hvd_sum
C17_s o17_s 0 2f
* 18: hvd_sum A=1 A_N=0 B=0 B_N=1 C0I=0 C1I=0
X18 vdd 0 0 vdd 0 0 eval o18_s vdd 0 hvd_sum
C18_s o18_s 0 2f
* 19: hvd_sum A=1 A_N=0 B=0 B_N=1 C0I=0 C1I=1
X19 vdd 0 0 vdd 0 vdd eval o19_s vdd 0 hvd_sum
C19_s o19_s 0 2f
* 20: hvd_sum A=1 A_N=0 B=1 B_N=0 C0I=0 C1I=0
X20 vdd 0 vdd 0 0 0 eval o20_s vdd 0 hvd_sum
C20_s o20_s 0 2f
* 21: hvd_sum A=1 A_N=0 B=1 B_N=0 C0I=1 C1I=0
X21 vdd 0 vdd 0 vdd 0 eval o21_s vdd 0 hvd_sum
C21_s o21_s 0 2f
* 22: hvd_sum A=0 A_N=0 B=0 B_N=0 C0I=0 C1I=0
X22 0 0 0 0 0 0 eval o22_s vdd 0 hvd_sum
C22_s o22_s 0 2f

.control
set num_threads=1
save v(vdd) v(eval) v(o14_s) v(x14.x) v(o15_s) v(x15.x) v(o16_s) v(x16.x) v(o17_s) v(x17.x) v(o18_s) v(x18.x) v(o19_s) v(x19.x) v(o20_s) v(x20.x) v(o21_s) v(x21.x) v(o22_s) v(x22.x)
tran 1u 0.001001
let vs = v(vdd)[0]
meas tran top14_s MAX v(o14_s) FROM=2e-06 TO=0.001001
meas tran low14_s MIN v(x14.x) FROM=2e-06 TO=0.001001
let hold14_s = 100 * top14_s / vs
let droop14_s = 100 * (vs - low14_s) / vs
echo "hold_14_s = $&hold14_s"
echo "droop_14_s = $&droop14_s"
meas tran top15_s MAX v(o15_s) FROM=2e-06 TO=0.001001
meas tran low15_s MIN v(x15.x) FROM=2e-06 TO=0.001001
let hold15_s = 100 * top15_s / vs
let droop15_s = 100 * (vs - low15_s) / vs
echo "hold_15_s = $&hold15_s"
echo "droop_15_s = $&droop15_s"
meas tran top16_s MAX v(o16_s) FROM=2e-06 TO=0.001001
meas tran low16_s MIN v(x16.x) FROM=2e-06 TO=0.001001
let hold16_s = 100 * top16_s / vs
let droop16_s = 100 * (vs - low16_s) / vs
echo "hold_16_s = $&hold16_s"
echo "droop_16_s = $&droop16_s"
meas tran top17_s MAX v(o17_s) FROM=2e-06 TO=0.001001
meas tran low17_s MIN v(x17.x) FROM=2e-06 TO=0.001001
let hold17_s = 100 * top17_s / vs
let droop17_s = 100 * (vs - low17_s) / vs
echo "hold_17_s = $&hold17_s"
echo "droop_17_s = $&droop17_s"
meas tran top18_s MAX v(o18_s) FROM=2e-06 TO=0.001001
meas tran low18_s MIN v(x18.x) FROM=2e-06 TO=0.001001
let hold18_s = 100 * top18_s / vs
let droop18_s = 100 * (vs - low18_s) / vs
echo "hold_18_s = $&hold18_s"
echo "droop_18_s = $&droop18_s"
meas tran top19_s MAX v(o19_s) FROM=2e-06 TO=0.001001
meas tran low19_s MIN v(x19.x) FROM=2e-06 TO=0.001001
let hold19_s = 100 * top19_s / vs
let droop19_s = 100 * (vs - low19_s) / vs
echo "hold_19_s = $&hold19_s"
echo "droop_19_s = $&droop19_s"
meas tran top20_s MAX v(o20_s) FROM=2e-06 TO=0.001001
meas tran low20_s MIN v(x20.x) FROM=2e-06 TO=0.001001
let hold20_s = 100 * top20_s / vs
let droop20_s = 100 * (vs - low20_s) / vs
echo "hold_20_s = $&hold20_s"
echo "droop_20_s = $&droop20_s"
meas tran top21_s MAX v(o21_s) FROM=2e-06 TO=0.001001
meas tran low21_s MIN v(x21.x) FROM=2e-06 TO=0.001001
let hold21_s = 100 * top21_s / vs
let droop21_s = 100 * (vs - low21_s) / vs
echo "hold_21_s = $&hold21_s"
echo "droop_21_s = $&droop21_s"
meas tran top22_s MAX v(o22_s) FROM=2e-06 TO=0.001001
meas tran low22_s MIN v(x22.x) FROM=2e-06 TO=0.001001
let hold22_s = 100 * top22_s / vs
let droop22_s = 100 * (vs - low22_s) / vs
echo "hold_22_s = $&hold22_s"
echo "droop_22_s = $&droop22_s"
echo "held_outputs = 9"
rusage time
.endc
.end

Keeper hold of hvd_carry at 125 C, instances 1 to 13; written by heavyoxide/benches.py, do not edit
* Each instance holds one input vector through an evaluate phase of 1 ms. Its held outputs
* and their dynamic nodes are measured from 1 us after EVAL rises to the end.

* SOLVER
.option klu

* SUPPLY AND EVAL
VDD vdd 0 {vdd}
VEV eval 0 PWL(0 0 1e-06 0 1.0001e-06 {vdd})

* INSTANCES
* 1: hvd_carry A=0 A_N=1 B=0 B_N=1 C0I=0 C1I=0
X1 0 vdd 0 vdd 0 0 eval o1_c0o o1_c1o vdd 0 hvd_carry
C1_c0o o1_c0o 0 2f
C1_c1o o1_c1o 0 2f
* 2: hvd_carry A=0 A_N=1 B=0 B_N=1 C0I=0 C1I=1
X2 0 vdd 0 vdd 0 vdd eval o2_c0o o2_c1o vdd 0 hvd_carry
C2_c0o o2_c0o 0 2f
C2_c1o o2_c1o 0 2f
* 3: hvd_carry A=0 A_N=1 B=0 B_N=1 C0I=1 C1I=0
X3 0 vdd 0 vdd vdd 0 eval o3_c0o o3_c1o vdd 0 hvd_carry
C3_c0o o3_c0o 0 2f
C3_c1o o3_c1o 0 2f
* 4: hvd_carry A=0 A_N=1 B=1 B_N=0 C0I=0 C1I=0
X4 0 vdd vdd 0 0 0 eval o4_c0o o4_c1o vdd 0 hvd_carry
C4_c0o o4_c0o 0 2f
C4_c1o o4_c1o 0 2f
* 5: hvd_carry A=0 A_N=1 B=1 B_N=0 C0I=0 C1I=1
X5 0 vdd vdd 0 0 vdd eval o5_c0o o5_c1o vdd 0 hvd_carry
C5_c0o o5_c0o 0 2f
C5_c1o o5_c1o 0 2f
* 6: hvd_carry A=0 A_N=1 B=1 B_N=0 C0I=1 C1I=0
X6 0 vdd vdd 0 vdd 0 eval o6_c0o o6_c1o vdd 0 hvd_carry
C6_c0o o6_c0o 0 2f
C6_c1o o6_c1o 0 2f
* 7: hvd_carry A=1 A_N=0 B=0 B_N=1 C0I=0 C1I=0
X7 vdd 0 0 vdd 0 0 eval o7_c0o o7_c1o vdd 0 hvd_carry
C7_c0o o7_c0o 0 2f
C7_c1o o7_c1o 0 2f
* 8: hvd_carry A=1 A_N=0 B=0 B_N=1 C0I=0 C1I=1
X8 vdd 0 0 vdd 0 vdd eval o8_c0o o8_c1o vdd 0 hvd_carry
C8_c0o o8_c0o 0 2f
C8_c1o o8_c1o 0 2f
* 9: hvd_carry A=1 A_N=0 B=0 B_N=1 C0I=1 C1I=0
X9 vdd 0 0 vdd vdd 0 eval o9_c0o o9_c1o vdd 0 hvd_carry
C9_c0o o9_c0o 0 2f
C9_c1o o9_c1o 0 2f
* 10: hvd_carry A=1 A_N=0 B=1 B_N=0 C0I=0 C1I=0
X10 vdd 0 vdd 0 0 0 eval o10_c0o o10_c1o vdd 0 hvd_carry
C10_c0o o10_c0o 0 2f
C10_c1o o10_c1o 0 2f
* 11: hvd_carry A=1 A_N=0 B=1 B_N=0 C0I=0 C1I=1
X11 vdd 0 vdd 0 0 vdd eval o11_c0o o11_c1o vdd 0 hvd_carry
C11_c0o o11_c0o 0 2f
C11_c1o o11_c1o 0 2f
* 12: hvd_carry A=1 A_N=0 B=1 B_N=0 C0I=1 C1I=0
X12 vdd 0 vdd 0 vdd 0 eval o12_c0o o12_c1o vdd 0 hvd_carry
C12_c0o o12_c0o 0 2f
C12_c1o o12_c1o 0 2f
* 13: hvd_carry A=0 A_N=0 B=0 B_N=0 C0I=0 C1I=0
X13 0 0 0 0 0 0 eval o13_c0o o13_c1o vdd 0 hvd_carry
C13_c0o o13_c0o 0 2f
C13_c1o o13_c1o 0 2f

.control
set num_threads=1
save v(vdd) v(eval) v(o1_c1o) v(x1.x1) v(o2_c1o) v(x2.x1) v(o3_c1o) v(x3.x1) v(o4_c0o) v(x4.x0) v(o4_c1o) v(x4.x1) v(o5_c0o) v(x5.x0) v(o6_c1o) v(x6.x1) v(o7_c0o) v(x7.x0) v(o7_c1o) v(x7.x1)
save v(o8_c0o) v(x8.x0) v(o9_c1o) v(x9.x1) v(o10_c0o) v(x10.x0) v(o11_c0o) v(x11.x0) v(o12_c0o) v(x12.x0) v(o13_c0o) v(x13.x0) v(o13_c1o) v(x13.x1)
tran 1u 0.001001
let vs = v(vdd)[0]
meas tran top1_c1o MAX v(o1_c1o) FROM=2e-06 TO=0.001001
meas tran low1_c1o MIN v(x1.x1) FROM=2e-06 TO=0.001001
let hold1_c1o = 100 * top1_c1o / vs
let droop1_c1o = 100 * (vs - low1_c1o) / vs
echo "hold_1_c1o = $&hold1_c1o"
echo "droop_1_c1o = $&droop1_c1o"
meas tran top2_c1o MAX v(o2_c1o) FROM=2e-06 TO=0.001001
meas tran low2_c1o MIN v(x2.x1) FROM=2e-06 TO=0.001001
let hold2_c1o = 100 * top2_c1o / vs
let droop2_c1o = 100 * (vs - low2_c1o) / vs
echo "hold_2_c1o = $&hold2_c1o"
echo "droop_2_c1o = $&droop2_c1o"
meas tran top3_c1o MAX v(o3_c1o) FROM=2e-06 TO=0.001001
meas tran low3_c1o MIN v(x3.x1) FROM=2e-06 TO=0.001001
let hold3_c1o = 100 * top3_c1o / vs
let droop3_c1o = 100 * (vs - low3_c1o) / vs
echo "hold_3_c1o = $&hold3_c1o"
echo "droop_3_c1o = $&droop3_c1o"
meas tran top4_c0o MAX v(o4_c0o) FROM=2e-06 TO=0.001001
meas tran low4_c0o MIN v(x4.x0) FROM=2e-06 TO=0.001001
let hold4_c0o = 100 * top4_c0o / vs
let droop4_c0o = 100 * (vs - low4_c0o) / vs
echo "hold_4_c0o = $&hold4_c0o"
echo "droop_4_c0o = $&droop4_c0o"
meas tran top4_c1o MAX v(o4_c1o) FROM=2e-06 TO=0.001001
meas tran low4_c1o MIN v(x4.x1) FROM=2e-06 TO=0.001001
let hold4_c1o = 100 * top4_c1o / vs
let droop4_c1o = 100 * (vs - low4_c1o) / vs
echo "hold_4_c1o = $&hold4_c1o"
echo "droop_4_c1o = $&droop4_c1o"
meas tran top5_c0o MAX v(o5_c0o) FROM=2e-06 TO=0.001001
meas tran low5_c0o MIN v(x5.x0) FROM=2e-06 TO=0.001001
let hold5_c0o = 100 * top5_c0o / vs
let droop5_c0o = 100 * (vs - low5_c0o) / vs
echo "hold_5_c0o = $&hold5_c0o"
echo "droop_5_c0o = $&droop5_c0o"
meas tran top6_c1o MAX v(o6_c1o) FROM=2e-06 TO=0.001001
meas tran low6_c1o MIN v(x6.x1) FROM=2e-06 TO=0.001001
let hold6_c1o = 100 * top6_c1o / vs
let droop6_c1o = 100 * (vs - low6_c1o) / vs
echo "hold_6_c1o = $&hold6_c1o"
echo "droop_6_c1o = $&droop6_c1o"
meas tran top7_c0o MAX v(o7_c0o) FROM=2e-06 TO=0.001001
meas tran low7_c0o MIN v(x7.x0) FROM=2e-06 TO=0.001001
let hold7_c0o = 100 * top7_c0o / vs
let droop7_c0o = 100 * (vs - low7_c0o) / vs
echo "hold_7_c0o = $&hold7_c0o"
echo "droop_7_c0o = $&droop7_c0o"
meas tran top7_c1o MAX v(o7_c1o) FROM=2e-06 TO=0.001001
meas tran low7_c1o MIN v(x7.x1) FROM=2e-06 TO=0.001001
let hold7_c1o = 100 * top7_c1o / vs
let droop7_c1o = 100 * (vs - low7_c1o) / vs
echo "hold_7_c1o = $&hold7_c1o"
echo "droop_7_c1o = $&droop7_c1o"
meas tran top8_c0o MAX v(o8_c0o) FROM=2e-06 TO=0.001001
meas tran low8_c0o MIN v(x8.x0) FROM=2e-06 TO=0.001001
let hold8_c0o = 100 * top8_c0o / vs
let droop8_c0o = 100 * (vs - low8_c0o) / vs
echo "hold_8_c0o = $&hold8_c0o"
echo "droop_8_c0o = $&droop8_c0o"
meas tran top9_c1o MAX v(o9_c1o) FROM=2e-06 TO=0.001001
meas tran low9_c1o MIN v(x9.x1) FROM=2e-06 TO=0.001001
let hold9_c1o = 100 * top9_c1o / vs
let droop9_c1o = 100 * (vs - low9_c1o) / vs
echo "hold_9_c1o = $&hold9_c1o"
echo "droop_9_c1o = $&droop9_c1o"
meas tran top10_c0o MAX v(o10_c0o) FROM=2e-06 TO=0.001001
meas tran low10_c0o MIN v(x10.x0) FROM=2e-06 TO=0.001001
let hold10_c0o = 100 * top10_c0o / vs
let droop10_c0o = 100 * (vs - low10_c0o) / vs
echo "hold_10_c0o = $&hold10_c0o"
echo "droop_10_c0o = $&droop10_c0o"
meas tran top11_c0o MAX v(o11_c0o) FROM=2e-06 TO=0.001001
meas tran low11_c0o MIN v(x11.x0) FROM=2e-06 TO=0.001001
let hold11_c0o = 100 * top11_c0o / vs
let droop11_c0o = 100 * (vs - low11_c0o) / vs
echo "hold_11_c0o = $&hold11_c0o"
echo "droop_11_c0o = $&droop11_c0o"
meas tran top12_c0o MAX v(o12_c0o) FROM=2e-06 TO=0.001001
meas tran low12_c0o MIN v(x12.x0) FROM=2e-06 TO=0.001001
let hold12_c0o = 100 * top12_c0o / vs
let droop12_c0o = 100 * (vs - low12_c0o) / vs
echo "hold_12_c0o = $&hold12_c0o"
echo "droop_12_c0o = $&droop12_c0o"
meas tran top13_c0o MAX v(o13_c0o) FROM=2e-06 TO=0.001001
meas tran low13_c0o MIN v(x13.x0) FROM=2e-06 TO=0.001001
let hold13_c0o = 100 * top13_c0o / vs
let droop13_c0o = 100 * (vs - low13_c0o) / vs
echo "hold_13_c0o = $&hold13_c0o"
echo "droop_13_c0o = $&droop13_c0o"
meas tran top13_c1o MAX v(o13_c1o) FROM=2e-06 TO=0.001001
meas tran low13_c1o MIN v(x13.x1) FROM=2e-06 TO=0.001001
let hold13_c1o = 100 * top13_c1o / vs
let droop13_c1o = 100 * (vs - low13_c1o) / vs
echo "hold_13_c1o = $&hold13_c1o"
echo "droop_13_c1o = $&droop13_c1o"
echo "held_outputs = 16"
rusage time
.endc
.end

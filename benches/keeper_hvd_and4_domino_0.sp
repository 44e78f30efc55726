Keeper hold of hvd_and4_domino at 125 C, instances 23 to 37; written by heavyoxide/benches.py, do not edit
* Each instance holds one input vector through an evaluate phase of 1 ms. Its held outputs
* and their dynamic nodes are measured from 1 us after EVAL rises to the end.

* SOLVER
.option klu

* SUPPLY AND EVAL
VDD vdd 0 {vdd}
VEV eval 0 PWL(0 0 1e-06 0 1.0001e-06 {vdd})

* INSTANCES
* 23: hvd_and4_domino A=0 B=0 C=0 D=0
X23 0 0 0 0 eval o23_y vdd 0 hvd_and4_domino
C23_y o23_y 0 2f
* 24: hvd_and4_domino A=0 B=0 C=0 D=1
X24 0 0 0 vdd eval o24_y vdd 0 hvd_and4_domino
C24_y o24_y 0 2f
* 25: hvd_and4_domino A=0 B=0 C=1 D=0
X25 0 0 vdd 0 eval o25_y vdd 0 hvd_and4_domino
C25_y o25_y 0 2f
* 26: hvd_and4_domino A=0 B=0 C=1 D=1
X26 0 0 vdd vdd eval o26_y vdd 0 hvd_and4_domino
C26_y o26_y 0 2f
* 27: hvd_and4_domino A=0 B=1 C=0 D=0
X27 0 vdd 0 0 eval o27_y vdd 0 hvd_and4_domino
C27_y o27_y 0 2f
* 28: hvd_and4_domino A=0 B=1 C=0 D=1
X28 0 vdd 0 vdd eval o28_y vdd 0 hvd_and4_domino
C28_y o28_y 0 2f
* 29: hvd_and4_domino A=0 B=1 C=1 D=0
X29 0 vdd vdd 0 eval o29_y vdd 0 hvd_and4_domino
C29_y o29_y 0 2f
* 30: hvd_and4_domino A=0 B=1 C=1 D=1
X30 0 vdd vdd vdd eval o30_y vdd 0 hvd_and4_domino
C30_y o30_y 0 2f
* 31: hvd_and4_domino A=1 B=0 C=0 D=0
X31 vdd 0 0 0 eval o31_y vdd 0 hvd_and4_domino
C31_y o31_y 0 2f
* 32: hvd_and4_domino A=1 B=0 C=0 D=1
X32 vdd 0 0 vdd eval o32_y vdd 0 hvd_and4_domino
C32_y o32_y 0 2f
* 33: hvd_and4_domino A=1 B=0 C=1 D=0
X33 vdd 0 vdd 0 eval o33_y vdd 0 hvd_and4_domino
C33_y o33_y 0 2f
* 34: hvd_and4_domino A=1 B=0 C=1 D=1
X34 vdd 0 vdd vdd eval o34_y vdd 0 hvd_and4_domino
C34_y o34_y 0 2f
* 35: hvd_and4_domino A=1 B=1 C=0 D=0
X35 vdd vdd 0 0 eval o35_y vdd 0 hvd_and4_domino
C35_y o35_y 0 2f
* 36: hvd_and4_domino A=1 B=1 C=0 D=1
X36 vdd vdd 0 vdd eval o36_y vdd 0 hvd_and4_domino
C36_y o36_y 0 2f
* 37: hvd_and4_domino A=1 B=1 C=1 D=0
X37 vdd vdd vdd 0 eval o37_y vdd 0 hvd_and4_domino
C37_y o37_y 0 2f

.control
set num_threads=1
save v(vdd) v(eval) v(o23_y) v(x23.x) v(o24_y) v(x24.x) v(o25_y) v(x25.x) v(o26_y) v(x26.x) v(o27_y) v(x27.x) v(o28_y) v(x28.x) v(o29_y) v(x29.x) v(o30_y) v(x30.x) v(o31_y) v(x31.x)
save v(o32_y) v(x32.x) v(o33_y) v(x33.x) v(o34_y) v(x34.x) v(o35_y) v(x35.x) v(o36_y) v(x36.x) v(o37_y) v(x37.x)
tran 1u 0.001001
let vs = v(vdd)[0]
meas tran top23_y MAX v(o23_y) FROM=2e-06 TO=0.001001
meas tran low23_y MIN v(x23.x) FROM=2e-06 TO=0.001001
let hold23_y = 100 * top23_y / vs
let droop23_y = 100 * (vs - low23_y) / vs
echo "hold_23_y = $&hold23_y"
echo "droop_23_y = $&droop23_y"
meas tran top24_y MAX v(o24_y) FROM=2e-06 TO=0.001001
meas tran low24_y MIN v(x24.x) FROM=2e-06 TO=0.001001
let hold24_y = 100 * top24_y / vs
let droop24_y = 100 * (vs - low24_y) / vs
echo "hold_24_y = $&hold24_y"
echo "droop_24_y = $&droop24_y"
meas tran top25_y MAX v(o25_y) FROM=2e-06 TO=0.001001
meas tran low25_y MIN v(x25.x) FROM=2e-06 TO=0.001001
let hold25_y = 100 * top25_y / vs
let droop25_y = 100 * (vs - low25_y) / vs
echo "hold_25_y = $&hold25_y"
echo "droop_25_y = $&droop25_y"
meas tran top26_y MAX v(o26_y) FROM=2e-06 TO=0.001001
meas tran low26_y MIN v(x26.x) FROM=2e-06 TO=0.001001
let hold26_y = 100 * top26_y / vs
let droop26_y = 100 * (vs - low26_y) / vs
echo "hold_26_y = $&hold26_y"
echo "droop_26_y = $&droop26_y"
meas tran top27_y MAX v(o27_y) FROM=2e-06 TO=0.001001
meas tran low27_y MIN v(x27.x) FROM=2e-06 TO=0.001001
let hold27_y = 100 * top27_y / vs
let droop27_y = 100 * (vs - low27_y) / vs
echo "hold_27_y = $&hold27_y"
echo "droop_27_y = $&droop27_y"
meas tran top28_y MAX v(o28_y) FROM=2e-06 TO=0.001001
meas tran low28_y MIN v(x28.x) FROM=2e-06 TO=0.001001
let hold28_y = 100 * top28_y / vs
let droop28_y = 100 * (vs - low28_y) / vs
echo "hold_28_y = $&hold28_y"
echo "droop_28_y = $&droop28_y"
meas tran top29_y MAX v(o29_y) FROM=2e-06 TO=0.001001
meas tran low29_y MIN v(x29.x) FROM=2e-06 TO=0.001001
let hold29_y = 100 * top29_y / vs
let droop29_y = 100 * (vs - low29_y) / vs
echo "hold_29_y = $&hold29_y"
echo "droop_29_y = $&droop29_y"
meas tran top30_y MAX v(o30_y) FROM=2e-06 TO=0.001001
meas tran low30_y MIN v(x30.x) FROM=2e-06 TO=0.001001
let hold30_y = 100 * top30_y / vs
let droop30_y = 100 * (vs - low30_y) / vs
echo "hold_30_y = $&hold30_y"
echo "droop_30_y = $&droop30_y"
meas tran top31_y MAX v(o31_y) FROM=2e-06 TO=0.001001
meas tran low31_y MIN v(x31.x) FROM=2e-06 TO=0.001001
let hold31_y = 100 * top31_y / vs
let droop31_y = 100 * (vs - low31_y) / vs
echo "hold_31_y = $&hold31_y"
echo "droop_31_y = $&droop31_y"
meas tran top32_y MAX v(o32_y) FROM=2e-06 TO=0.001001
meas tran low32_y MIN v(x32.x) FROM=2e-06 TO=0.001001
let hold32_y = 100 * top32_y / vs
let droop32_y = 100 * (vs - low32_y) / vs
echo "hold_32_y = $&hold32_y"
echo "droop_32_y = $&droop32_y"
meas tran top33_y MAX v(o33_y) FROM=2e-06 TO=0.001001
meas tran low33_y MIN v(x33.x) FROM=2e-06 TO=0.001001
let hold33_y = 100 * top33_y / vs
let droop33_y = 100 * (vs - low33_y) / vs
echo "hold_33_y = $&hold33_y"
echo "droop_33_y = $&droop33_y"
meas tran top34_y MAX v(o34_y) FROM=2e-06 TO=0.001001
meas tran low34_y MIN v(x34.x) FROM=2e-06 TO=0.001001
let hold34_y = 100 * top34_y / vs
let droop34_y = 100 * (vs - low34_y) / vs
echo "hold_34_y = $&hold34_y"
echo "droop_34_y = $&droop34_y"
meas tran top35_y MAX v(o35_y) FROM=2e-06 TO=0.001001
meas tran low35_y MIN v(x35.x) FROM=2e-06 TO=0.001001
let hold35_y = 100 * top35_y / vs
let droop35_y = 100 * (vs - low35_y) / vs
echo "hold_35_y = $&hold35_y"
echo "droop_35_y = $&droop35_y"
meas tran top36_y MAX v(o36_y) FROM=2e-06 TO=0.001001
meas tran low36_y MIN v(x36.x) FROM=2e-06 TO=0.001001
let hold36_y = 100 * top36_y / vs
let droop36_y = 100 * (vs - low36_y) / vs
echo "hold_36_y = $&hold36_y"
echo "droop_36_y = $&droop36_y"
meas tran top37_y MAX v(o37_y) FROM=2e-06 TO=0.001001
meas tran low37_y MIN v(x37.x) FROM=2e-06 TO=0.001001
let hold37_y = 100 * top37_y / vs
let droop37_y = 100 * (vs - low37_y) / vs
echo "hold_37_y = $&hold37_y"
echo "droop_37_y = $&droop37_y"
echo "held_outputs = 15"
rusage time
.endc
.end

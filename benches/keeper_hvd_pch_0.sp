Keeper hold of hvd_pch at 125 C, instances 0 to 0; written by heavyoxide/benches.py, do not edit
* Each instance holds one input vector through an evaluate phase of 1 ms. Its held outputs
* and their dynamic nodes are measured from 1 us after EVAL rises to the end.

* SOLVER
.option klu

* SUPPLY AND EVAL
VDD vdd 0 {vdd}
VEV eval 0 PWL(0 0 1e-06 0 1.0001e-06 {vdd})

* INSTANCES
* 0: hvd_pch A=0
X0 0 eval o0_y vdd 0 hvd_pch
C0_y o0_y 0 2f

.control
set num_threads=1
save v(vdd) v(eval) v(o0_y) v(x0.x)
tran 1u 0.001001
let vs = v(vdd)[0]
meas tran top0_y MAX v(o0_y) FROM=2e-06 TO=0.001001
meas tran low0_y MIN v(x0.x) FROM=2e-06 TO=0.001001
let hold0_y = 100 * top0_y / vs
let droop0_y = 100 * (vs - low0_y) / vs
echo "hold_0_y = $&hold0_y"
echo "droop_0_y = $&droop0_y"
echo "held_outputs = 1"
rusage time
.endc
.end

Keeper hold of hvd_and8_nora at 125 C, instances 38 to 68; written by heavyoxide/benches.py, do not edit
* Each instance holds one input vector through an evaluate phase of 1 ms. Its held outputs
* and their dynamic nodes are measured from 1 us after EVAL rises to the end.

* SOLVER
.option klu

* SUPPLY AND EVAL
VDD vdd 0 {vdd}
VEV eval 0 PWL(0 0 1e-06 0 1.0001e-06 {vdd})

* INSTANCES
* 38: hvd_and8_nora V0=0 V1=0 V2=0 V3=0 V4=0 V5=0 V6=0 V7=0
X38 0 0 0 0 0 0 0 0 eval o38_y vdd 0 hvd_and8_nora
C38_y o38_y 0 2f
* 39: hvd_and8_nora V0=0 V1=0 V2=0 V3=0 V4=1 V5=1 V6=1 V7=1
X39 0 0 0 0 vdd vdd vdd vdd eval o39_y vdd 0 hvd_and8_nora
C39_y o39_y 0 2f
* 40: hvd_and8_nora V0=0 V1=0 V2=0 V3=1 V4=1 V5=1 V6=1 V7=1
X40 0 0 0 vdd vdd vdd vdd vdd eval o40_y vdd 0 hvd_and8_nora
C40_y o40_y 0 2f
* 41: hvd_and8_nora V0=0 V1=0 V2=1 V3=0 V4=1 V5=1 V6=1 V7=1
X41 0 0 vdd 0 vdd vdd vdd vdd eval o41_y vdd 0 hvd_and8_nora
C41_y o41_y 0 2f
* 42: hvd_and8_nora V0=0 V1=0 V2=1 V3=1 V4=1 V5=1 V6=1 V7=1
X42 0 0 vdd vdd vdd vdd vdd vdd eval o42_y vdd 0 hvd_and8_nora
C42_y o42_y 0 2f
* 43: hvd_and8_nora V0=0 V1=1 V2=0 V3=0 V4=1 V5=1 V6=1 V7=1
X43 0 vdd 0 0 vdd vdd vdd vdd eval o43_y vdd 0 hvd_and8_nora
C43_y o43_y 0 2f
* 44: hvd_and8_nora V0=0 V1=1 V2=0 V3=1 V4=1 V5=1 V6=1 V7=1
X44 0 vdd 0 vdd vdd vdd vdd vdd eval o44_y vdd 0 hvd_and8_nora
C44_y o44_y 0 2f
* 45: hvd_and8_nora V0=0 V1=1 V2=1 V3=0 V4=1 V5=1 V6=1 V7=1
X45 0 vdd vdd 0 vdd vdd vdd vdd eval o45_y vdd 0 hvd_and8_nora
C45_y o45_y 0 2f
* 46: hvd_and8_nora V0=0 V1=1 V2=1 V3=1 V4=1 V5=1 V6=1 V7=1
X46 0 vdd vdd vdd vdd vdd vdd vdd eval o46_y vdd 0 hvd_and8_nora
C46_y o46_y 0 2f
* 47: hvd_and8_nora V0=1 V1=0 V2=0 V3=0 V4=1 V5=1 V6=1 V7=1
X47 vdd 0 0 0 vdd vdd vdd vdd eval o47_y vdd 0 hvd_and8_nora
C47_y o47_y 0 2f
* 48: hvd_and8_nora V0=1 V1=0 V2=0 V3=1 V4=1 V5=1 V6=1 V7=1
X48 vdd 0 0 vdd vdd vdd vdd vdd eval o48_y vdd 0 hvd_and8_nora
C48_y o48_y 0 2f
* 49: hvd_and8_nora V0=1 V1=0 V2=1 V3=0 V4=1 V5=1 V6=1 V7=1
X49 vdd 0 vdd 0 vdd vdd vdd vdd eval o49_y vdd 0 hvd_and8_nora
C49_y o49_y 0 2f
* 50: hvd_and8_nora V0=1 V1=0 V2=1 V3=1 V4=1 V5=1 V6=1 V7=1
X50 vdd 0 vdd vdd vdd vdd vdd vdd eval o50_y vdd 0 hvd_and8_nora
C50_y o50_y 0 2f
* 51: hvd_and8_nora V0=1 V1=1 V2=0 V3=0 V4=1 V5=1 V6=1 V7=1
X51 vdd vdd 0 0 vdd vdd vdd vdd eval o51_y vdd 0 hvd_and8_nora
C51_y o51_y 0 2f
* 52: hvd_and8_nora V0=1 V1=1 V2=0 V3=1 V4=1 V5=1 V6=1 V7=1
X52 vdd vdd 0 vdd vdd vdd vdd vdd eval o52_y vdd 0 hvd_and8_nora
C52_y o52_y 0 2f
* 53: hvd_and8_nora V0=1 V1=1 V2=1 V3=0 V4=1 V5=1 V6=1 V7=1
X53 vdd vdd vdd 0 vdd vdd vdd vdd eval o53_y vdd 0 hvd_and8_nora
C53_y o53_y 0 2f
* 54: hvd_and8_nora V0=1 V1=1 V2=1 V3=1 V4=0 V5=0 V6=0 V7=0
X54 vdd vdd vdd vdd 0 0 0 0 eval o54_y vdd 0 hvd_and8_nora
C54_y o54_y 0 2f
* 55: hvd_and8_nora V0=1 V1=1 V2=1 V3=1 V4=0 V5=0 V6=0 V7=1
X55 vdd vdd vdd vdd 0 0 0 vdd eval o55_y vdd 0 hvd_and8_nora
C55_y o55_y 0 2f
* 56: hvd_and8_nora V0=1 V1=1 V2=1 V3=1 V4=0 V5=0 V6=1 V7=0
X56 vdd vdd vdd vdd 0 0 vdd 0 eval o56_y vdd 0 hvd_and8_nora
C56_y o56_y 0 2f
* 57: hvd_and8_nora V0=1 V1=1 V2=1 V3=1 V4=0 V5=0 V6=1 V7=1
X57 vdd vdd vdd vdd 0 0 vdd vdd eval o57_y vdd 0 hvd_and8_nora
C57_y o57_y 0 2f
* 58: hvd_and8_nora V0=1 V1=1 V2=1 V3=1 V4=0 V5=1 V6=0 V7=0
X58 vdd vdd vdd vdd 0 vdd 0 0 eval o58_y vdd 0 hvd_and8_nora
C58_y o58_y 0 2f
* 59: hvd_and8_nora V0=1 V1=1 V2=1 V3=1 V4=0 V5=1 V6=0 V7=1
X59 vdd vdd vdd vdd 0 vdd 0 vdd eval o59_y vdd 0 hvd_and8_nora
C59_y o59_y 0 2f
* 60: hvd_and8_nora V0=1 V1=1 V2=1 V3=1 V4=0 V5=1 V6=1 V7=0
X60 vdd vdd vdd vdd 0 vdd vdd 0 eval o60_y vdd 0 hvd_and8_nora
C60_y o60_y 0 2f
* 61: hvd_and8_nora V0=1 V1=1 V2=1 V3=1 V4=0 V5=1 V6=1 V7=1
X61 vdd vdd vdd vdd 0 vdd vdd vdd eval o61_y vdd 0 hvd_and8_nora
C61_y o61_y 0 2f
* 62: hvd_and8_nora V0=1 V1=1 V2=1 V3=1 V4=1 V5=0 V6=0 V7=0
X62 vdd vdd vdd vdd vdd 0 0 0 eval o62_y vdd 0 hvd_and8_nora
C62_y o62_y 0 2f
* 63: hvd_and8_nora V0=1 V1=1 V2=1 V3=1 V4=1 V5=0 V6=0 V7=1
X63 vdd vdd vdd vdd vdd 0 0 vdd eval o63_y vdd 0 hvd_and8_nora
C63_y o63_y 0 2f
* 64: hvd_and8_nora V0=1 V1=1 V2=1 V3=1 V4=1 V5=0 V6=1 V7=0
X64 vdd vdd vdd vdd vdd 0 vdd 0 eval o64_y vdd 0 hvd_and8_nora
C64_y o64_y 0 2f
* 65: hvd_and8_nora V0=1 V1=1 V2=1 V3=1 V4=1 V5=0 V6=1 V7=1
X65 vdd vdd vdd vdd vdd 0 vdd vdd eval o65_y vdd 0 hvd_and8_nora
C65_y o65_y 0 2f
* 66: hvd_and8_nora V0=1 V1=1 V2=1 V3=1 V4=1 V5=1 V6=0 V7=0
X66 vdd vdd vdd vdd vdd vdd 0 0 eval o66_y vdd 0 hvd_and8_nora
C66_y o66_y 0 2f
* 67: hvd_and8_nora V0=1 V1=1 V2=1 V3=1 V4=1 V5=1 V6=0 V7=1
X67 vdd vdd vdd vdd vdd vdd 0 vdd eval o67_y vdd 0 hvd_and8_nora
C67_y o67_y 0 2f
* 68: hvd_and8_nora V0=1 V1=1 V2=1 V3=1 V4=1 V5=1 V6=1 V7=0
X68 vdd vdd vdd vdd vdd vdd vdd 0 eval o68_y vdd 0 hvd_and8_nora
C68_y o68_y 0 2f

.control
set num_threads=1
save v(vdd) v(eval) v(x38.xa) v(x38.xb) v(o38_y) v(x39.xa) v(o39_y) v(x40.xa) v(o40_y) v(x41.xa) v(o41_y) v(x42.xa) v(o42_y) v(x43.xa) v(o43_y) v(x44.xa) v(o44_y) v(x45.xa) v(o45_y) v(x46.xa)
save v(o46_y) v(x47.xa) v(o47_y) v(x48.xa) v(o48_y) v(x49.xa) v(o49_y) v(x50.xa) v(o50_y) v(x51.xa) v(o51_y) v(x52.xa) v(o52_y) v(x53.xa) v(o53_y) v(x54.xb) v(o54_y) v(x55.xb) v(o55_y) v(x56.xb)
save v(o56_y) v(x57.xb) v(o57_y) v(x58.xb) v(o58_y) v(x59.xb) v(o59_y) v(x60.xb) v(o60_y) v(x61.xb) v(o61_y) v(x62.xb) v(o62_y) v(x63.xb) v(o63_y) v(x64.xb) v(o64_y) v(x65.xb) v(o65_y) v(x66.xb)
save v(o66_y) v(x67.xb) v(o67_y) v(x68.xb) v(o68_y)
tran 1u 0.001001
let vs = v(vdd)[0]
meas tran low38_xa MIN v(x38.xa) FROM=2e-06 TO=0.001001
let droop38_xa = 100 * (vs - low38_xa) / vs
echo "hold_38_xa = $&droop38_xa"
echo "droop_38_xa = $&droop38_xa"
meas tran low38_xb MIN v(x38.xb) FROM=2e-06 TO=0.001001
let droop38_xb = 100 * (vs - low38_xb) / vs
echo "hold_38_xb = $&droop38_xb"
echo "droop_38_xb = $&droop38_xb"
meas tran top38_y MAX v(o38_y) FROM=2e-06 TO=0.001001
meas tran high38_y MAX v(o38_y) FROM=2e-06 TO=0.001001
let hold38_y = 100 * top38_y / vs
let droop38_y = 100 * high38_y / vs
echo "hold_38_y = $&hold38_y"
echo "droop_38_y = $&droop38_y"
meas tran low39_xa MIN v(x39.xa) FROM=2e-06 TO=0.001001
let droop39_xa = 100 * (vs - low39_xa) / vs
echo "hold_39_xa = $&droop39_xa"
echo "droop_39_xa = $&droop39_xa"
meas tran top39_y MAX v(o39_y) FROM=2e-06 TO=0.001001
meas tran high39_y MAX v(o39_y) FROM=2e-06 TO=0.001001
let hold39_y = 100 * top39_y / vs
let droop39_y = 100 * high39_y / vs
echo "hold_39_y = $&hold39_y"
echo "droop_39_y = $&droop39_y"
meas tran low40_xa MIN v(x40.xa) FROM=2e-06 TO=0.001001
let droop40_xa = 100 * (vs - low40_xa) / vs
echo "hold_40_xa = $&droop40_xa"
echo "droop_40_xa = $&droop40_xa"
meas tran top40_y MAX v(o40_y) FROM=2e-06 TO=0.001001
meas tran high40_y MAX v(o40_y) FROM=2e-06 TO=0.001001
let hold40_y = 100 * top40_y / vs
let droop40_y = 100 * high40_y / vs
echo "hold_40_y = $&hold40_y"
echo "droop_40_y = $&droop40_y"
meas tran low41_xa MIN v(x41.xa) FROM=2e-06 TO=0.001001
let droop41_xa = 100 * (vs - low41_xa) / vs
echo "hold_41_xa = $&droop41_xa"
echo "droop_41_xa = $&droop41_xa"
meas tran top41_y MAX v(o41_y) FROM=2e-06 TO=0.001001
meas tran high41_y MAX v(o41_y) FROM=2e-06 TO=0.001001
let hold41_y = 100 * top41_y / vs
let droop41_y = 100 * high41_y / vs
echo "hold_41_y = $&hold41_y"
echo "droop_41_y = $&droop41_y"
meas tran low42_xa MIN v(x42.xa) FROM=2e-06 TO=0.001001
let droop42_xa = 100 * (vs - low42_xa) / vs
echo "hold_42_xa = $&droop42_xa"
echo "droop_42_xa = $&droop42_xa"
meas tran top42_y MAX v(o42_y) FROM=2e-06 TO=0.001001
meas tran high42_y MAX v(o42_y) FROM=2e-06 TO=0.001001
let hold42_y = 100 * top42_y / vs
let droop42_y = 100 * high42_y / vs
echo "hold_42_y = $&hold42_y"
echo "droop_42_y = $&droop42_y"
meas tran low43_xa MIN v(x43.xa) FROM=2e-06 TO=0.001001
let droop43_xa = 100 * (vs - low43_xa) / vs
echo "hold_43_xa = $&droop43_xa"
echo "droop_43_xa = $&droop43_xa"
meas tran top43_y MAX v(o43_y) FROM=2e-06 TO=0.001001
meas tran high43_y MAX v(o43_y) FROM=2e-06 TO=0.001001
let hold43_y = 100 * top43_y / vs
let droop43_y = 100 * high43_y / vs
echo "hold_43_y = $&hold43_y"
echo "droop_43_y = $&droop43_y"
meas tran low44_xa MIN v(x44.xa) FROM=2e-06 TO=0.001001
let droop44_xa = 100 * (vs - low44_xa) / vs
echo "hold_44_xa = $&droop44_xa"
echo "droop_44_xa = $&droop44_xa"
meas tran top44_y MAX v(o44_y) FROM=2e-06 TO=0.001001
meas tran high44_y MAX v(o44_y) FROM=2e-06 TO=0.001001
let hold44_y = 100 * top44_y / vs
let droop44_y = 100 * high44_y / vs
echo "hold_44_y = $&hold44_y"
echo "droop_44_y = $&droop44_y"
meas tran low45_xa MIN v(x45.xa) FROM=2e-06 TO=0.001001
let droop45_xa = 100 * (vs - low45_xa) / vs
echo "hold_45_xa = $&droop45_xa"
echo "droop_45_xa = $&droop45_xa"
meas tran top45_y MAX v(o45_y) FROM=2e-06 TO=0.001001
meas tran high45_y MAX v(o45_y) FROM=2e-06 TO=0.001001
let hold45_y = 100 * top45_y / vs
let droop45_y = 100 * high45_y / vs
echo "hold_45_y = $&hold45_y"
echo "droop_45_y = $&droop45_y"
meas tran low46_xa MIN v(x46.xa) FROM=2e-06 TO=0.001001
let droop46_xa = 100 * (vs - low46_xa) / vs
echo "hold_46_xa = $&droop46_xa"
echo "droop_46_xa = $&droop46_xa"
meas tran top46_y MAX v(o46_y) FROM=2e-06 TO=0.001001
meas tran high46_y MAX v(o46_y) FROM=2e-06 TO=0.001001
let hold46_y = 100 * top46_y / vs
let droop46_y = 100 * high46_y / vs
echo "hold_46_y = $&hold46_y"
echo "droop_46_y = $&droop46_y"
meas tran low47_xa MIN v(x47.xa) FROM=2e-06 TO=0.001001
let droop47_xa = 100 * (vs - low47_xa) / vs
echo "hold_47_xa = $&droop47_xa"
echo "droop_47_xa = $&droop47_xa"
meas tran top47_y MAX v(o47_y) FROM=2e-06 TO=0.001001
meas tran high47_y MAX v(o47_y) FROM=2e-06 TO=0.001001
let hold47_y = 100 * top47_y / vs
let droop47_y = 100 * high47_y / vs
echo "hold_47_y = $&hold47_y"
echo "droop_47_y = $&droop47_y"
meas tran low48_xa MIN v(x48.xa) FROM=2e-06 TO=0.001001
let droop48_xa = 100 * (vs - low48_xa) / vs
echo "hold_48_xa = $&droop48_xa"
echo "droop_48_xa = $&droop48_xa"
meas tran top48_y MAX v(o48_y) FROM=2e-06 TO=0.001001
meas tran high48_y MAX v(o48_y) FROM=2e-06 TO=0.001001
let hold48_y = 100 * top48_y / vs
let droop48_y = 100 * high48_y / vs
echo "hold_48_y = $&hold48_y"
echo "droop_48_y = $&droop48_y"
meas tran low49_xa MIN v(x49.xa) FROM=2e-06 TO=0.001001
let droop49_xa = 100 * (vs - low49_xa) / vs
echo "hold_49_xa = $&droop49_xa"
echo "droop_49_xa = $&droop49_xa"
meas tran top49_y MAX v(o49_y) FROM=2e-06 TO=0.001001
meas tran high49_y MAX v(o49_y) FROM=2e-06 TO=0.001001
let hold49_y = 100 * top49_y / vs
let droop49_y = 100 * high49_y / vs
echo "hold_49_y = $&hold49_y"
echo "droop_49_y = $&droop49_y"
meas tran low50_xa MIN v(x50.xa) FROM=2e-06 TO=0.001001
let droop50_xa = 100 * (vs - low50_xa) / vs
echo "hold_50_xa = $&droop50_xa"
echo "droop_50_xa = $&droop50_xa"
meas tran top50_y MAX v(o50_y) FROM=2e-06 TO=0.001001
meas tran high50_y MAX v(o50_y) FROM=2e-06 TO=0.001001
let hold50_y = 100 * top50_y / vs
let droop50_y = 100 * high50_y / vs
echo "hold_50_y = $&hold50_y"
echo "droop_50_y = $&droop50_y"
meas tran low51_xa MIN v(x51.xa) FROM=2e-06 TO=0.001001
let droop51_xa = 100 * (vs - low51_xa) / vs
echo "hold_51_xa = $&droop51_xa"
echo "droop_51_xa = $&droop51_xa"
meas tran top51_y MAX v(o51_y) FROM=2e-06 TO=0.001001
meas tran high51_y MAX v(o51_y) FROM=2e-06 TO=0.001001
let hold51_y = 100 * top51_y / vs
let droop51_y = 100 * high51_y / vs
echo "hold_51_y = $&hold51_y"
echo "droop_51_y = $&droop51_y"
meas tran low52_xa MIN v(x52.xa) FROM=2e-06 TO=0.001001
let droop52_xa = 100 * (vs - low52_xa) / vs
echo "hold_52_xa = $&droop52_xa"
echo "droop_52_xa = $&droop52_xa"
meas tran top52_y MAX v(o52_y) FROM=2e-06 TO=0.001001
meas tran high52_y MAX v(o52_y) FROM=2e-06 TO=0.001001
let hold52_y = 100 * top52_y / vs
let droop52_y = 100 * high52_y / vs
echo "hold_52_y = $&hold52_y"
echo "droop_52_y = $&droop52_y"
meas tran low53_xa MIN v(x53.xa) FROM=2e-06 TO=0.001001
let droop53_xa = 100 * (vs - low53_xa) / vs
echo "hold_53_xa = $&droop53_xa"
echo "droop_53_xa = $&droop53_xa"
meas tran top53_y MAX v(o53_y) FROM=2e-06 TO=0.001001
meas tran high53_y MAX v(o53_y) FROM=2e-06 TO=0.001001
let hold53_y = 100 * top53_y / vs
let droop53_y = 100 * high53_y / vs
echo "hold_53_y = $&hold53_y"
echo "droop_53_y = $&droop53_y"
meas tran low54_xb MIN v(x54.xb) FROM=2e-06 TO=0.001001
let droop54_xb = 100 * (vs - low54_xb) / vs
echo "hold_54_xb = $&droop54_xb"
echo "droop_54_xb = $&droop54_xb"
meas tran top54_y MAX v(o54_y) FROM=2e-06 TO=0.001001
meas tran high54_y MAX v(o54_y) FROM=2e-06 TO=0.001001
let hold54_y = 100 * top54_y / vs
let droop54_y = 100 * high54_y / vs
echo "hold_54_y = $&hold54_y"
echo "droop_54_y = $&droop54_y"
meas tran low55_xb MIN v(x55.xb) FROM=2e-06 TO=0.001001
let droop55_xb = 100 * (vs - low55_xb) / vs
echo "hold_55_xb = $&droop55_xb"
echo "droop_55_xb = $&droop55_xb"
meas tran top55_y MAX v(o55_y) FROM=2e-06 TO=0.001001
meas tran high55_y MAX v(o55_y) FROM=2e-06 TO=0.001001
let hold55_y = 100 * top55_y / vs
let droop55_y = 100 * high55_y / vs
echo "hold_55_y = $&hold55_y"
echo "droop_55_y = $&droop55_y"
meas tran low56_xb MIN v(x56.xb) FROM=2e-06 TO=0.001001
let droop56_xb = 100 * (vs - low56_xb) / vs
echo "hold_56_xb = $&droop56_xb"
echo "droop_56_xb = $&droop56_xb"
meas tran top56_y MAX v(o56_y) FROM=2e-06 TO=0.001001
meas tran high56_y MAX v(o56_y) FROM=2e-06 TO=0.001001
let hold56_y = 100 * top56_y / vs
let droop56_y = 100 * high56_y / vs
echo "hold_56_y = $&hold56_y"
echo "droop_56_y = $&droop56_y"
meas tran low57_xb MIN v(x57.xb) FROM=2e-06 TO=0.001001
let droop57_xb = 100 * (vs - low57_xb) / vs
echo "hold_57_xb = $&droop57_xb"
echo "droop_57_xb = $&droop57_xb"
meas tran top57_y MAX v(o57_y) FROM=2e-06 TO=0.001001
meas tran high57_y MAX v(o57_y) FROM=2e-06 TO=0.001001
let hold57_y = 100 * top57_y / vs
let droop57_y = 100 * high57_y / vs
echo "hold_57_y = $&hold57_y"
echo "droop_57_y = $&droop57_y"
meas tran low58_xb MIN v(x58.xb) FROM=2e-06 TO=0.001001
let droop58_xb = 100 * (vs - low58_xb) / vs
echo "hold_58_xb = $&droop58_xb"
echo "droop_58_xb = $&droop58_xb"
meas tran top58_y MAX v(o58_y) FROM=2e-06 TO=0.001001
meas tran high58_y MAX v(o58_y) FROM=2e-06 TO=0.001001
let hold58_y = 100 * top58_y / vs
let droop58_y = 100 * high58_y / vs
echo "hold_58_y = $&hold58_y"
echo "droop_58_y = $&droop58_y"
meas tran low59_xb MIN v(x59.xb) FROM=2e-06 TO=0.001001
let droop59_xb = 100 * (vs - low59_xb) / vs
echo "hold_59_xb = $&droop59_xb"
echo "droop_59_xb = $&droop59_xb"
meas tran top59_y MAX v(o59_y) FROM=2e-06 TO=0.001001
meas tran high59_y MAX v(o59_y) FROM=2e-06 TO=0.001001
let hold59_y = 100 * top59_y / vs
let droop59_y = 100 * high59_y / vs
echo "hold_59_y = $&hold59_y"
echo "droop_59_y = $&droop59_y"
meas tran low60_xb MIN v(x60.xb) FROM=2e-06 TO=0.001001
let droop60_xb = 100 * (vs - low60_xb) / vs
echo "hold_60_xb = $&droop60_xb"
echo "droop_60_xb = $&droop60_xb"
meas tran top60_y MAX v(o60_y) FROM=2e-06 TO=0.001001
meas tran high60_y MAX v(o60_y) FROM=2e-06 TO=0.001001
let hold60_y = 100 * top60_y / vs
let droop60_y = 100 * high60_y / vs
echo "hold_60_y = $&hold60_y"
echo "droop_60_y = $&droop60_y"
meas tran low61_xb MIN v(x61.xb) FROM=2e-06 TO=0.001001
let droop61_xb = 100 * (vs - low61_xb) / vs
echo "hold_61_xb = $&droop61_xb"
echo "droop_61_xb = $&droop61_xb"
meas tran top61_y MAX v(o61_y) FROM=2e-06 TO=0.001001
meas tran high61_y MAX v(o61_y) FROM=2e-06 TO=0.001001
let hold61_y = 100 * top61_y / vs
let droop61_y = 100 * high61_y / vs
echo "hold_61_y = $&hold61_y"
echo "droop_61_y = $&droop61_y"
meas tran low62_xb MIN v(x62.xb) FROM=2e-06 TO=0.001001
let droop62_xb = 100 * (vs - low62_xb) / vs
echo "hold_62_xb = $&droop62_xb"
echo "droop_62_xb = $&droop62_xb"
meas tran top62_y MAX v(o62_y) FROM=2e-06 TO=0.001001
meas tran high62_y MAX v(o62_y) FROM=2e-06 TO=0.001001
let hold62_y = 100 * top62_y / vs
let droop62_y = 100 * high62_y / vs
echo "hold_62_y = $&hold62_y"
echo "droop_62_y = $&droop62_y"
meas tran low63_xb MIN v(x63.xb) FROM=2e-06 TO=0.001001
let droop63_xb = 100 * (vs - low63_xb) / vs
echo "hold_63_xb = $&droop63_xb"
echo "droop_63_xb = $&droop63_xb"
meas tran top63_y MAX v(o63_y) FROM=2e-06 TO=0.001001
meas tran high63_y MAX v(o63_y) FROM=2e-06 TO=0.001001
let hold63_y = 100 * top63_y / vs
let droop63_y = 100 * high63_y / vs
echo "hold_63_y = $&hold63_y"
echo "droop_63_y = $&droop63_y"
meas tran low64_xb MIN v(x64.xb) FROM=2e-06 TO=0.001001
let droop64_xb = 100 * (vs - low64_xb) / vs
echo "hold_64_xb = $&droop64_xb"
echo "droop_64_xb = $&droop64_xb"
meas tran top64_y MAX v(o64_y) FROM=2e-06 TO=0.001001
meas tran high64_y MAX v(o64_y) FROM=2e-06 TO=0.001001
let hold64_y = 100 * top64_y / vs
let droop64_y = 100 * high64_y / vs
echo "hold_64_y = $&hold64_y"
echo "droop_64_y = $&droop64_y"
meas tran low65_xb MIN v(x65.xb) FROM=2e-06 TO=0.001001
let droop65_xb = 100 * (vs - low65_xb) / vs
echo "hold_65_xb = $&droop65_xb"
echo "droop_65_xb = $&droop65_xb"
meas tran top65_y MAX v(o65_y) FROM=2e-06 TO=0.001001
meas tran high65_y MAX v(o65_y) FROM=2e-06 TO=0.001001
let hold65_y = 100 * top65_y / vs
let droop65_y = 100 * high65_y / vs
echo "hold_65_y = $&hold65_y"
echo "droop_65_y = $&droop65_y"
meas tran low66_xb MIN v(x66.xb) FROM=2e-06 TO=0.001001
let droop66_xb = 100 * (vs - low66_xb) / vs
echo "hold_66_xb = $&droop66_xb"
echo "droop_66_xb = $&droop66_xb"
meas tran top66_y MAX v(o66_y) FROM=2e-06 TO=0.001001
meas tran high66_y MAX v(o66_y) FROM=2e-06 TO=0.001001
let hold66_y = 100 * top66_y / vs
let droop66_y = 100 * high66_y / vs
echo "hold_66_y = $&hold66_y"
echo "droop_66_y = $&droop66_y"
meas tran low67_xb MIN v(x67.xb) FROM=2e-06 TO=0.001001
let droop67_xb = 100 * (vs - low67_xb) / vs
echo "hold_67_xb = $&droop67_xb"
echo "droop_67_xb = $&droop67_xb"
meas tran top67_y MAX v(o67_y) FROM=2e-06 TO=0.001001
meas tran high67_y MAX v(o67_y) FROM=2e-06 TO=0.001001
let hold67_y = 100 * top67_y / vs
let droop67_y = 100 * high67_y / vs
echo "hold_67_y = $&hold67_y"
echo "droop_67_y = $&droop67_y"
meas tran low68_xb MIN v(x68.xb) FROM=2e-06 TO=0.001001
let droop68_xb = 100 * (vs - low68_xb) / vs
echo "hold_68_xb = $&droop68_xb"
echo "droop_68_xb = $&droop68_xb"
meas tran top68_y MAX v(o68_y) FROM=2e-06 TO=0.001001
meas tran high68_y MAX v(o68_y) FROM=2e-06 TO=0.001001
let hold68_y = 100 * top68_y / vs
let droop68_y = 100 * high68_y / vs
echo "hold_68_y = $&hold68_y"
echo "droop_68_y = $&droop68_y"
echo "held_outputs = 63"
rusage time
.endc
.end

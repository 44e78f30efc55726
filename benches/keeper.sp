Keeper hold of the dynamic cells at 125 C; written by heavyoxide/benches.py, do not edit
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
save v(vdd) v(eval) v(o0_y) v(x0.x) v(o1_c1o) v(x1.x1) v(o2_c1o) v(x2.x1) v(o3_c1o) v(x3.x1) v(o4_c0o) v(x4.x0) v(o4_c1o) v(x4.x1) v(o5_c0o) v(x5.x0) v(o6_c1o) v(x6.x1) v(o7_c0o) v(x7.x0)
save v(o7_c1o) v(x7.x1) v(o8_c0o) v(x8.x0) v(o9_c1o) v(x9.x1) v(o10_c0o) v(x10.x0) v(o11_c0o) v(x11.x0) v(o12_c0o) v(x12.x0) v(o13_c0o) v(x13.x0) v(o13_c1o) v(x13.x1) v(o14_s) v(x14.x) v(o15_s) v(x15.x)
save v(o16_s) v(x16.x) v(o17_s) v(x17.x) v(o18_s) v(x18.x) v(o19_s) v(x19.x) v(o20_s) v(x20.x) v(o21_s) v(x21.x) v(o22_s) v(x22.x) v(o23_y) v(x23.x) v(o24_y) v(x24.x) v(o25_y) v(x25.x)
save v(o26_y) v(x26.x) v(o27_y) v(x27.x) v(o28_y) v(x28.x) v(o29_y) v(x29.x) v(o30_y) v(x30.x) v(o31_y) v(x31.x) v(o32_y) v(x32.x) v(o33_y) v(x33.x) v(o34_y) v(x34.x) v(o35_y) v(x35.x)
save v(o36_y) v(x36.x) v(o37_y) v(x37.x) v(x38.xa) v(x38.xb) v(o38_y) v(x39.xa) v(o39_y) v(x40.xa) v(o40_y) v(x41.xa) v(o41_y) v(x42.xa) v(o42_y) v(x43.xa) v(o43_y) v(x44.xa) v(o44_y) v(x45.xa)
save v(o45_y) v(x46.xa) v(o46_y) v(x47.xa) v(o47_y) v(x48.xa) v(o48_y) v(x49.xa) v(o49_y) v(x50.xa) v(o50_y) v(x51.xa) v(o51_y) v(x52.xa) v(o52_y) v(x53.xa) v(o53_y) v(x54.xb) v(o54_y) v(x55.xb)
save v(o55_y) v(x56.xb) v(o56_y) v(x57.xb) v(o57_y) v(x58.xb) v(o58_y) v(x59.xb) v(o59_y) v(x60.xb) v(o60_y) v(x61.xb) v(o61_y) v(x62.xb) v(o62_y) v(x63.xb) v(o63_y) v(x64.xb) v(o64_y) v(x65.xb)
save v(o65_y) v(x66.xb) v(o66_y) v(x67.xb) v(o67_y) v(x68.xb) v(o68_y)
tran 1u 0.001001
let vs = v(vdd)[0]
meas tran top0_y MAX v(o0_y) FROM=2e-06 TO=0.001001
meas tran low0_y MIN v(x0.x) FROM=2e-06 TO=0.001001
let hold0_y = 100 * top0_y / vs
let droop0_y = 100 * (vs - low0_y) / vs
echo "hold_0_y = $&hold0_y"
echo "droop_0_y = $&droop0_y"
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
echo "held_outputs = 104"
rusage time
.endc
.end

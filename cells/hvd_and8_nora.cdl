.SUBCKT hvd_and8_nora V0 V1 V2 V3 V4 V5 V6 V7 EVAL Y VDD VSS
* n-dynamic nodes xa (V0 to V3) and xb (V4 to V7), their keeper gates ka and kb,
* stack nodes a1 to a4 and b1 to b4 from the top down, EVAL inverted on eb,
* p-dynamic node Y, p-stack series node m, Y inverted on yn, keeper stack nodes k1 and k2
MEP eb EVAL VDD VDD sg13_hv_pmos W=1.0u L=0.45u
MEN eb EVAL VSS VSS sg13_hv_nmos W=0.6u L=0.45u
MPREA xa EVAL VDD VDD sg13_hv_pmos W=1.0u L=0.45u
MKEEPA xa ka VDD VDD sg13_hv_pmos W=0.3u L=0.58u
MKAP ka xa VDD VDD sg13_hv_pmos W=1.0u L=0.45u
MKAN ka xa VSS VSS sg13_hv_nmos W=0.6u L=0.45u
MA0 xa V0 a1 VSS sg13_hv_nmos W=1.4u L=0.45u
MA1 a1 V1 a2 VSS sg13_hv_nmos W=1.4u L=0.45u
MA2 a2 V2 a3 VSS sg13_hv_nmos W=1.4u L=0.45u
MA3 a3 V3 a4 VSS sg13_hv_nmos W=1.4u L=0.45u
MFOOTA a4 EVAL VSS VSS sg13_hv_nmos W=1.4u L=0.45u
MPREB xb EVAL VDD VDD sg13_hv_pmos W=1.0u L=0.45u
MKEEPB xb kb VDD VDD sg13_hv_pmos W=0.3u L=0.58u
MKBP kb xb VDD VDD sg13_hv_pmos W=1.0u L=0.45u
MKBN kb xb VSS VSS sg13_hv_nmos W=0.6u L=0.45u
MB0 xb V4 b1 VSS sg13_hv_nmos W=1.4u L=0.45u
MB1 b1 V5 b2 VSS sg13_hv_nmos W=1.4u L=0.45u
MB2 b2 V6 b3 VSS sg13_hv_nmos W=1.4u L=0.45u
MB3 b3 V7 b4 VSS sg13_hv_nmos W=1.4u L=0.45u
MFOOTB b4 EVAL VSS VSS sg13_hv_nmos W=1.4u L=0.45u
MPA m xa VDD VDD sg13_hv_pmos W=2.4u L=0.45u
MPB Y xb m VDD sg13_hv_pmos W=2.4u L=0.45u
MDISY Y eb VSS VSS sg13_hv_nmos W=1.0u L=0.45u
MDISM m eb VSS VSS sg13_hv_nmos W=0.6u L=0.45u
MYP yn Y VDD VDD sg13_hv_pmos W=1.0u L=0.45u
MYN yn Y VSS VSS sg13_hv_nmos W=0.6u L=0.45u
MKEEPY1 Y yn k1 VSS sg13_hv_nmos W=0.3u L=0.58u
MKEEPY2 k1 yn k2 VSS sg13_hv_nmos W=0.3u L=0.58u
MKEEPY3 k2 yn VSS VSS sg13_hv_nmos W=0.3u L=0.58u
.ENDS hvd_and8_nora

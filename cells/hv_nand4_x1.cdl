.SUBCKT hv_nand4_x1 A B C D Y VDD VSS
* nmos stack nodes m1 to m3, from VSS up
MNA m1 A VSS VSS sg13_hv_nmos W=1.4u L=0.45u
MNB m2 B m1 VSS sg13_hv_nmos W=1.4u L=0.45u
MNC m3 C m2 VSS sg13_hv_nmos W=1.4u L=0.45u
MND Y D m3 VSS sg13_hv_nmos W=1.4u L=0.45u
MPA Y A VDD VDD sg13_hv_pmos W=2.0u L=0.45u
MPB Y B VDD VDD sg13_hv_pmos W=2.0u L=0.45u
MPC Y C VDD VDD sg13_hv_pmos W=2.0u L=0.45u
MPD Y D VDD VDD sg13_hv_pmos W=2.0u L=0.45u
.ENDS hv_nand4_x1

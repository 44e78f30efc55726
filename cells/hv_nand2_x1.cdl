.SUBCKT hv_nand2_x1 A B Y VDD VSS
* nmos stack node m
MNA m A VSS VSS sg13_hv_nmos W=1.4u L=0.45u
MNB Y B m VSS sg13_hv_nmos W=1.4u L=0.45u
MPA Y A VDD VDD sg13_hv_pmos W=2.0u L=0.45u
MPB Y B VDD VDD sg13_hv_pmos W=2.0u L=0.45u
.ENDS hv_nand2_x1

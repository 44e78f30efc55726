.SUBCKT hv_nor2_x1 A B Y VDD VSS
* pmos stack node k
MNA Y A VSS VSS sg13_hv_nmos W=1.0u L=0.45u
MNB Y B VSS VSS sg13_hv_nmos W=1.0u L=0.45u
MPA k A VDD VDD sg13_hv_pmos W=2.4u L=0.45u
MPB Y B k VDD sg13_hv_pmos W=2.4u L=0.45u
.ENDS hv_nor2_x1

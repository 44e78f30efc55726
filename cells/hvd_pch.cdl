.SUBCKT hvd_pch A EVAL Y VDD VSS
* dynamic node x, stack node n1
MPRE x EVAL VDD VDD sg13_hv_pmos W=1.0u L=0.45u
MKEEP x Y VDD VDD sg13_hv_pmos W=0.3u L=0.58u
MIN x A n1 VSS sg13_hv_nmos W=1.4u L=0.45u
MFOOT n1 EVAL VSS VSS sg13_hv_nmos W=1.4u L=0.45u
MPOUT Y x VDD VDD sg13_hv_pmos W=2.4u L=0.45u
MNOUT Y x VSS VSS sg13_hv_nmos W=1.4u L=0.45u
.ENDS hvd_pch

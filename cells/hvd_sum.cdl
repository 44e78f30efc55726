.SUBCKT hvd_sum A A_N B B_N C0I C1I EVAL S VDD VSS
* dynamic node x, carry branch nodes p (carry 0) and q (carry 1), stack nodes ra, rb, f0, f1
MFOOT0 f0 EVAL VSS VSS sg13_hv_nmos W=1.4u L=0.45u
MBN ra B_N f0 VSS sg13_hv_nmos W=1.4u L=0.45u
MQAN q A_N ra VSS sg13_hv_nmos W=1.4u L=0.45u
MPA p A ra VSS sg13_hv_nmos W=1.4u L=0.45u
MC0 x C0I p VSS sg13_hv_nmos W=1.4u L=0.45u
MC1 x C1I q VSS sg13_hv_nmos W=1.4u L=0.45u
MQA q A rb VSS sg13_hv_nmos W=1.4u L=0.45u
MPAN p A_N rb VSS sg13_hv_nmos W=1.4u L=0.45u
MB rb B f1 VSS sg13_hv_nmos W=1.4u L=0.45u
MFOOT1 f1 EVAL VSS VSS sg13_hv_nmos W=1.4u L=0.45u
MPRE x EVAL VDD VDD sg13_hv_pmos W=1.0u L=0.45u
MKEEP x S VDD VDD sg13_hv_pmos W=0.3u L=0.58u
MPOUT S x VDD VDD sg13_hv_pmos W=2.0u L=0.45u
MNOUT S x VSS VSS sg13_hv_nmos W=1.0u L=0.45u
.ENDS hvd_sum

.SUBCKT hvd_carry A A_N B B_N C0I C1I EVAL C0O C1O VDD VSS
* dynamic nodes x0 and x1, shared propagate node t, stack nodes ra, rb, f0, f1
MFOOT0 f0 EVAL VSS VSS sg13_hv_nmos W=1.4u L=0.45u
MBN ra B_N f0 VSS sg13_hv_nmos W=1.4u L=0.45u
MG0 x0 A_N ra VSS sg13_hv_nmos W=1.4u L=0.45u
MPA t A ra VSS sg13_hv_nmos W=1.4u L=0.45u
MC0 x0 C0I t VSS sg13_hv_nmos W=1.4u L=0.45u
MC1 x1 C1I t VSS sg13_hv_nmos W=1.4u L=0.45u
MPAN t A_N rb VSS sg13_hv_nmos W=1.4u L=0.45u
MG1 x1 A rb VSS sg13_hv_nmos W=1.4u L=0.45u
MB rb B f1 VSS sg13_hv_nmos W=1.4u L=0.45u
MFOOT1 f1 EVAL VSS VSS sg13_hv_nmos W=1.4u L=0.45u
MPRE0 x0 EVAL VDD VDD sg13_hv_pmos W=1.0u L=0.45u
MKEEP0 x0 C0O VDD VDD sg13_hv_pmos W=0.3u L=0.58u
MPOUT0 C0O x0 VDD VDD sg13_hv_pmos W=2.4u L=0.45u
MNOUT0 C0O x0 VSS VSS sg13_hv_nmos W=0.6u L=0.45u
MPRE1 x1 EVAL VDD VDD sg13_hv_pmos W=1.0u L=0.45u
MKEEP1 x1 C1O VDD VDD sg13_hv_pmos W=0.3u L=0.58u
MPOUT1 C1O x1 VDD VDD sg13_hv_pmos W=2.4u L=0.45u
MNOUT1 C1O x1 VSS VSS sg13_hv_nmos W=0.6u L=0.45u
.ENDS hvd_carry

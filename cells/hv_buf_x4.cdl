.SUBCKT hv_buf_x4 A Y VDD VSS
* input inverter output x; the output stage in four fingers
MNIN x A VSS VSS sg13_hv_nmos W=1.0u L=0.45u
MPIN x A VDD VDD sg13_hv_pmos W=2.0u L=0.45u
MNOUT1 Y x VSS VSS sg13_hv_nmos W=1.0u L=0.45u
MNOUT2 Y x VSS VSS sg13_hv_nmos W=1.0u L=0.45u
MNOUT3 Y x VSS VSS sg13_hv_nmos W=1.0u L=0.45u
MNOUT4 Y x VSS VSS sg13_hv_nmos W=1.0u L=0.45u
MPOUT1 Y x VDD VDD sg13_hv_pmos W=2.0u L=0.45u
MPOUT2 Y x VDD VDD sg13_hv_pmos W=2.0u L=0.45u
MPOUT3 Y x VDD VDD sg13_hv_pmos W=2.0u L=0.45u
MPOUT4 Y x VDD VDD sg13_hv_pmos W=2.0u L=0.45u
.ENDS hv_buf_x4

.SUBCKT hvs_addcell A B CI START VI S CO VO VDD VSS
* half adder outputs k (A nor B), P (A xor B), X (A xnor B); u = X nor CI, SN = S inverted, VN = VO inverted; series nodes q, r, m, y, f, g, h, e, w, t
MNKA k A VSS VSS sg13_hv_nmos W=1.0u L=0.45u
MNKB k B VSS VSS sg13_hv_nmos W=1.0u L=0.45u
MPKB t B VDD VDD sg13_hv_pmos W=2.4u L=0.45u
MPKA k A t VDD sg13_hv_pmos W=2.4u L=0.45u
MNPK P k VSS VSS sg13_hv_nmos W=1.0u L=0.45u
MNPA P A e VSS sg13_hv_nmos W=1.4u L=0.45u
MNPB e B VSS VSS sg13_hv_nmos W=1.4u L=0.45u
MPPA w A VDD VDD sg13_hv_pmos W=2.4u L=0.45u
MPPB w B VDD VDD sg13_hv_pmos W=2.4u L=0.45u
MPPK P k w VDD sg13_hv_pmos W=2.4u L=0.45u
MNX X P VSS VSS sg13_hv_nmos W=1.0u L=0.45u
MPX X P VDD VDD sg13_hv_pmos W=2.0u L=0.45u
MNUX u X VSS VSS sg13_hv_nmos W=1.0u L=0.45u
MNUC u CI VSS VSS sg13_hv_nmos W=1.0u L=0.45u
MPUX r X VDD VDD sg13_hv_pmos W=2.4u L=0.45u
MPUC u CI r VDD sg13_hv_pmos W=2.4u L=0.45u
MNCK CO k VSS VSS sg13_hv_nmos W=1.0u L=0.45u
MNCU CO u VSS VSS sg13_hv_nmos W=1.0u L=0.45u
MPCU q u VDD VDD sg13_hv_pmos W=2.4u L=0.45u
MPCK CO k q VDD sg13_hv_pmos W=2.4u L=0.45u
MNSC m CI VSS VSS sg13_hv_nmos W=1.4u L=0.45u
MNSX SN X m VSS sg13_hv_nmos W=1.4u L=0.45u
MNSU SN u VSS VSS sg13_hv_nmos W=1.0u L=0.45u
MPSU y u VDD VDD sg13_hv_pmos W=2.4u L=0.45u
MPSC SN CI y VDD sg13_hv_pmos W=2.4u L=0.45u
MPSX SN X y VDD sg13_hv_pmos W=2.4u L=0.45u
MNS S SN VSS VSS sg13_hv_nmos W=1.0u L=0.45u
MPS S SN VDD VDD sg13_hv_pmos W=2.0u L=0.45u
MNVI f VI VSS VSS sg13_hv_nmos W=1.4u L=0.45u
MNVP VN P f VSS sg13_hv_nmos W=1.4u L=0.45u
MNVS g START VSS VSS sg13_hv_nmos W=1.4u L=0.45u
MNVX VN X g VSS sg13_hv_nmos W=1.4u L=0.45u
MPVI h VI VDD VDD sg13_hv_pmos W=2.4u L=0.45u
MPVP h P VDD VDD sg13_hv_pmos W=2.4u L=0.45u
MPVX VN X h VDD sg13_hv_pmos W=2.4u L=0.45u
MPVS VN START h VDD sg13_hv_pmos W=2.4u L=0.45u
MNVO VO VN VSS VSS sg13_hv_nmos W=1.0u L=0.45u
MPVO VO VN VDD VDD sg13_hv_pmos W=2.0u L=0.45u
.ENDS hvs_addcell

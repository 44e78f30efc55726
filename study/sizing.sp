Central cells before layout: carry chain, sum, precharge and charge sharing
* Needs the kit's .spiceinit in this folder: PDK=ihp-sg13g2 ngspice -b sizing.sp

* CORNER
* ss: mos_ss, vdd=3.0, 125 C; ff: mos_ff, vdd=3.6, -40 C
.lib cornerMOShv.lib mos_tt
.param vdd=3.3
.temp 25

* OUTPUT INVERTER
* of hvd_carry; 2.4/0.6 is drawn, 2.0/1.0 was the first size
.param wpo=2.4u wno=0.6u

.subckt hvd_carry A A_N B B_N C0I C1I EVAL C0O C1O VDD VSS
XMFOOT0 f0 EVAL VSS VSS sg13_hv_nmos w=1.4u l=0.45u
XMBN ra B_N f0 VSS sg13_hv_nmos w=1.4u l=0.45u
XMG0 x0 A_N ra VSS sg13_hv_nmos w=1.4u l=0.45u
XMPA t A ra VSS sg13_hv_nmos w=1.4u l=0.45u
XMC0 x0 C0I t VSS sg13_hv_nmos w=1.4u l=0.45u
XMC1 x1 C1I t VSS sg13_hv_nmos w=1.4u l=0.45u
XMPAN t A_N rb VSS sg13_hv_nmos w=1.4u l=0.45u
XMG1 x1 A rb VSS sg13_hv_nmos w=1.4u l=0.45u
XMB rb B f1 VSS sg13_hv_nmos w=1.4u l=0.45u
XMFOOT1 f1 EVAL VSS VSS sg13_hv_nmos w=1.4u l=0.45u
XMPRE0 x0 EVAL VDD VDD sg13_hv_pmos w=1.0u l=0.45u
XMKEEP0 x0 C0O VDD VDD sg13_hv_pmos w=0.3u l=0.58u
XMPOUT0 C0O x0 VDD VDD sg13_hv_pmos w={wpo} l=0.45u
XMNOUT0 C0O x0 VSS VSS sg13_hv_nmos w={wno} l=0.45u
XMPRE1 x1 EVAL VDD VDD sg13_hv_pmos w=1.0u l=0.45u
XMKEEP1 x1 C1O VDD VDD sg13_hv_pmos w=0.3u l=0.58u
XMPOUT1 C1O x1 VDD VDD sg13_hv_pmos w={wpo} l=0.45u
XMNOUT1 C1O x1 VSS VSS sg13_hv_nmos w={wno} l=0.45u
.ends hvd_carry

.subckt hvd_sum A A_N B B_N C0I C1I EVAL S VDD VSS
XMFOOT0 f0 EVAL VSS VSS sg13_hv_nmos w=1.4u l=0.45u
XMBN ra B_N f0 VSS sg13_hv_nmos w=1.4u l=0.45u
XMQAN q A_N ra VSS sg13_hv_nmos w=1.4u l=0.45u
XMPA p A ra VSS sg13_hv_nmos w=1.4u l=0.45u
XMC0 x C0I p VSS sg13_hv_nmos w=1.4u l=0.45u
XMC1 x C1I q VSS sg13_hv_nmos w=1.4u l=0.45u
XMQA q A rb VSS sg13_hv_nmos w=1.4u l=0.45u
XMPAN p A_N rb VSS sg13_hv_nmos w=1.4u l=0.45u
XMB rb B f1 VSS sg13_hv_nmos w=1.4u l=0.45u
XMFOOT1 f1 EVAL VSS VSS sg13_hv_nmos w=1.4u l=0.45u
XMPRE x EVAL VDD VDD sg13_hv_pmos w=1.0u l=0.45u
XMKEEP x S VDD VDD sg13_hv_pmos w=0.3u l=0.58u
XMPOUT S x VDD VDD sg13_hv_pmos w=2.0u l=0.45u
XMNOUT S x VSS VSS sg13_hv_nmos w=1.0u l=0.45u
.ends hvd_sum

.include bench.inc
.end

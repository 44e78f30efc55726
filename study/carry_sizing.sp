hvd_carry sizing: chain delay, precharge and charge sharing
* Needs the kit's .spiceinit in this folder: PDK=ihp-sg13g2 ngspice -b carry_sizing.sp

* CORNER
* ss: mos_ss, vdd=3.0, 125 C; ff: mos_ff, vdd=3.6, -40 C
.lib cornerMOShv.lib mos_tt
.param vdd=3.3
.temp 25
.option rshunt=1e12

* OUTPUT INVERTER
* 2.0/1.0 as drawn in cells/hvd_carry.cdl; 2.4/0.6 is the study's proposal
.param wpo=2.0u wno=1.0u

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

* sum cell, here only as a load on the carry rails
.subckt hvd_sum A A_N B B_N C0I C1I EVAL S VDD VSS
XMFOOT f EVAL VSS VSS sg13_hv_nmos w=1.4u l=0.45u
XMBN ra B_N f VSS sg13_hv_nmos w=1.4u l=0.45u
XMB rb B f VSS sg13_hv_nmos w=1.4u l=0.45u
XMPA p A ra VSS sg13_hv_nmos w=1.4u l=0.45u
XMPAN p A_N rb VSS sg13_hv_nmos w=1.4u l=0.45u
XMQA q A rb VSS sg13_hv_nmos w=1.4u l=0.45u
XMQAN q A_N ra VSS sg13_hv_nmos w=1.4u l=0.45u
XMC0 x C0I p VSS sg13_hv_nmos w=1.4u l=0.45u
XMC1 x C1I q VSS sg13_hv_nmos w=1.4u l=0.45u
XMPRE x EVAL VDD VDD sg13_hv_pmos w=1.0u l=0.45u
XMKEEP x S VDD VDD sg13_hv_pmos w=0.3u l=0.58u
XMPOUT S x VDD VDD sg13_hv_pmos w=2.0u l=0.45u
XMNOUT S x VSS VSS sg13_hv_nmos w=1.0u l=0.45u
.ends hvd_sum

* carry rail load: next bit, one sum input, 6 fF wire, 3 fF for a NOR2 input
.subckt rail_load C0 C1 EVAL VDD
XC VDD 0 0 VDD C0 C1 EVAL n0 n1 VDD 0 hvd_carry
XS VDD 0 0 VDD C0 C1 EVAL s VDD 0 hvd_sum
CN0 n0 0 9f
CN1 n1 0 9f
CS s 0 20f
CW0 C0 0 9f
CW1 C1 0 9f
.ends rail_load

* SUPPLY AND CLOCK
* four 10 ns cycles, EVAL high from 1 to 6 ns of each
VDD vdd 0 {vdd}
VEV eval 0 PULSE(0 {vdd} 1n 100p 100p 4.9n 10n 4)

* CHAIN OF SIX, A=1 B=0 IN EVERY BIT
* carry 1 enters in cycle 1, carry 0 in cycle 2, through small inverters
VI1 i1 0 PWL(0 {vdd} 1.5n {vdd} 1.6n 0 6n 0 6.1n {vdd})
VI0 i0 0 PWL(0 {vdd} 11.5n {vdd} 11.6n 0 16n 0 16.1n {vdd})
XIP1 c1_0 i1 vdd vdd sg13_hv_pmos w=1.0u l=0.45u
XIN1 c1_0 i1 0 0 sg13_hv_nmos w=0.5u l=0.45u
XIP0 c0_0 i0 vdd vdd sg13_hv_pmos w=1.0u l=0.45u
XIN0 c0_0 i0 0 0 sg13_hv_nmos w=0.5u l=0.45u
XC0 vdd 0 0 vdd c0_0 c1_0 eval c0_1 c1_1 vdd 0 hvd_carry
XC1 vdd 0 0 vdd c0_1 c1_1 eval c0_2 c1_2 vdd 0 hvd_carry
XC2 vdd 0 0 vdd c0_2 c1_2 eval c0_3 c1_3 vdd 0 hvd_carry
XC3 vdd 0 0 vdd c0_3 c1_3 eval c0_4 c1_4 vdd 0 hvd_carry
XC4 vdd 0 0 vdd c0_4 c1_4 eval c0_5 c1_5 vdd 0 hvd_carry
XC5 vdd 0 0 vdd c0_5 c1_5 eval c0_6 c1_6 vdd 0 hvd_carry
XS1 vdd 0 0 vdd c0_1 c1_1 eval s_1 vdd 0 hvd_sum
XS2 vdd 0 0 vdd c0_2 c1_2 eval s_2 vdd 0 hvd_sum
XS3 vdd 0 0 vdd c0_3 c1_3 eval s_3 vdd 0 hvd_sum
XS4 vdd 0 0 vdd c0_4 c1_4 eval s_4 vdd 0 hvd_sum
XS5 vdd 0 0 vdd c0_5 c1_5 eval s_5 vdd 0 hvd_sum
CS1 s_1 0 20f
CS2 s_2 0 20f
CS3 s_3 0 20f
CS4 s_4 0 20f
CS5 s_5 0 20f
CW01 c0_1 0 9f
CW11 c1_1 0 9f
CW02 c0_2 0 9f
CW12 c1_2 0 9f
CW03 c0_3 0 9f
CW13 c1_3 0 9f
CW04 c0_4 0 9f
CW14 c1_4 0 9f
CW05 c0_5 0 9f
CW15 c1_5 0 9f
XL6 c0_6 c1_6 eval vdd rail_load

* CHARGE SHARING CELL
* A1 B0, then A1 B1 with carry 0: x0 meets t and ra left at 0
* A0 B1, then A0 B0 with carry 1: x1 meets t and rb left at 0
VA a 0 PWL(0 {vdd} 18n {vdd} 18.1n 0)
VAN an 0 PWL(0 0 18n 0 18.1n {vdd})
VB b 0 PWL(0 0 8n 0 8.1n {vdd} 28n {vdd} 28.1n 0)
VBN bn 0 PWL(0 {vdd} 8n {vdd} 8.1n 0 28n 0 28.1n {vdd})
VJ0 j0 0 PWL(0 {vdd} 11.5n {vdd} 11.6n 0 16n 0 16.1n {vdd})
VJ1 j1 0 PWL(0 {vdd} 31.5n {vdd} 31.6n 0 36n 0 36.1n {vdd})
XJP0 cs0 j0 vdd vdd sg13_hv_pmos w=2.0u l=0.45u
XJN0 cs0 j0 0 0 sg13_hv_nmos w=1.0u l=0.45u
XJP1 cs1 j1 vdd vdd sg13_hv_pmos w=2.0u l=0.45u
XJN1 cs1 j1 0 0 sg13_hv_nmos w=1.0u l=0.45u
CJ0 cs0 0 9f
CJ1 cs1 0 9f
XCS a an b bn cs0 cs1 eval co0 co1 vdd 0 hvd_carry
XLS co0 co1 eval vdd rail_load

.control
tran 5p 40n
let vs = v(vdd)[0]
let v50 = 0.5 * vs
let v90 = 0.9 * vs

* stage delay, bit 3
meas tran carry1_delay TRIG v(c1_3) VAL=$&v50 RISE=1 TARG v(c1_4) VAL=$&v50 RISE=1
meas tran carry0_delay TRIG v(c0_3) VAL=$&v50 RISE=1 TARG v(c0_4) VAL=$&v50 RISE=1

* precharge, slowest x node of the chain
let precharge = 0
foreach n xc0.x1 xc1.x1 xc2.x1 xc3.x1 xc4.x1 xc5.x1
  meas tran tp TRIG v(eval) VAL=$&v50 FALL=1 TARG v($n) VAL=$&v90 RISE=1 TD=6n
  if tp > precharge
    let precharge = tp
  end
end
foreach n xc0.x0 xc1.x0 xc2.x0 xc3.x0 xc4.x0 xc5.x0
  meas tran tp TRIG v(eval) VAL=$&v50 FALL=2 TARG v($n) VAL=$&v90 RISE=1 TD=16n
  if tp > precharge
    let precharge = tp
  end
end

* charge sharing, cycles 2 and 4
meas tran x0_min MIN v(xcs.x0) FROM=11.05n TO=16.05n
meas tran c0o_max MAX v(co0) FROM=11.05n TO=16.05n
meas tran x1_min MIN v(xcs.x1) FROM=31.05n TO=36.05n
meas tran c1o_max MAX v(co1) FROM=31.05n TO=36.05n
let x0_droop_pct = 100 * (vs - x0_min) / vs
let c0o_glitch_pct = 100 * c0o_max / vs
let x1_droop_pct = 100 * (vs - x1_min) / vs
let c1o_glitch_pct = 100 * c1o_max / vs

echo "RESULTS"
echo "carry1_delay = $&carry1_delay"
echo "carry0_delay = $&carry0_delay"
echo "precharge = $&precharge"
echo "x0_droop_pct = $&x0_droop_pct"
echo "c0o_glitch_pct = $&c0o_glitch_pct"
echo "x1_droop_pct = $&x1_droop_pct"
echo "c1o_glitch_pct = $&c1o_glitch_pct"
.endc
.end

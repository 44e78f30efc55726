hvd_and4_domino before layout: charge sharing of x and the delay to Y, on the schematic
* Needs the kit's .spiceinit in this folder: PDK=ihp-sg13g2 ngspice -b and4_share.sp

* CORNER
* tt: mos_tt, vdd=3.3, 25 C; ff: mos_ff, vdd=3.6, -40 C
.lib cornerMOShv.lib mos_ss
.param vdd=3.0
.temp 125

* the devices of cells/hvd_and4_domino.cdl
.subckt hvd_and4_domino A B C D EVAL Y VDD VSS
XMPRE x EVAL VDD VDD sg13_hv_pmos w=1.0u l=0.45u
XMKEEP x Y VDD VDD sg13_hv_pmos w=0.3u l=0.58u
XMA x A n1 VSS sg13_hv_nmos w=1.4u l=0.45u
XMB n1 B n2 VSS sg13_hv_nmos w=1.4u l=0.45u
XMC n2 C n3 VSS sg13_hv_nmos w=1.4u l=0.45u
XMD n3 D n4 VSS sg13_hv_nmos w=1.4u l=0.45u
XMFOOT n4 EVAL VSS VSS sg13_hv_nmos w=1.4u l=0.45u
XMPOUT Y x VDD VDD sg13_hv_pmos w=2.4u l=0.45u
XMNOUT Y x VSS VSS sg13_hv_nmos w=1.4u l=0.45u
.ends hvd_and4_domino

* two 10 ns cycles; the inputs pulse 0.5 ns after EVAL, as from a domino stage
VDD vdd 0 {vdd}
VEV eval 0 PULSE(0 {vdd} 1n 0.1n 0.1n 4.9n 10n 2)
VL11 l11 0 PWL(0 0 1.5n 0 1.6n {vdd} 6.5n {vdd} 6.6n 0 11.5n 0 11.6n {vdd} 16.5n {vdd} 16.6n 0)
VL10 l10 0 PWL(0 0 1.5n 0 1.6n {vdd} 6.5n {vdd} 6.6n 0)
VL01 l01 0 PWL(0 0 11.5n 0 11.6n {vdd} 16.5n {vdd} 16.6n 0)
* sharing: A low with B, C and D high, then A, B and C high with D low
XS l01 l11 l11 l10 eval ys vdd 0 hvd_and4_domino
CS ys 0 2f
* delay: every input high in both cycles
XD l11 l11 l11 l11 eval yd vdd 0 hvd_and4_domino
CD yd 0 10f

.control
tran 10p 20n
let vs = v(vdd)[0]
meas tran top MAX v(ys) FROM=11n TO=16n
meas tran low MIN v(xs.x) FROM=11n TO=16n
let glitch_pct = 100 * top / vs
let droop_pct = 100 * (vs - low) / vs
meas tran delay TRIG v(l11) VAL=1.5 RISE=1 TARG v(yd) VAL=1.5 RISE=1
echo "glitch_pct = $&glitch_pct"
echo "droop_pct = $&droop_pct"
.endc
.end

hvd_carry at ff: capacitance of B rising from the operating point and after an evaluate that discharged its stack
* Runs in a folder holding the kit's .spiceinit and hvd_carry.cdl: PDK=ihp-sg13g2 ngspice -b hvd_carry_capacitance.sp
* That hvd_carry.cdl is cells/hvd_carry.cdl with an X before each device, as the kit's MOS models are subcircuits.

* CORNER
.lib cornerMOShv.lib mos_ff
.temp -40

.include hvd_carry.cdl

* BENCH: A=0, B_N=1, no carry in, EVAL low; B rises alone at 20 ns in 0.1667 ns (0.1 ns from 20 % to 80 %)
VVDD vdd 0 3.6
* from the operating point, where rb, t and f1 rest where leakage holds them
VBOP bop 0 PWL(0 0 20n 0 20.1667n 3.6)
XOP 0 vdd bop vdd 0 0 0 op0 op1 vdd 0 hvd_carry
* after one evaluate with B=1: MPAN, MB and the foot discharge t, rb and f1, then B falls in precharge
VBH bh 0 PWL(0 0 0.5n 0 0.6n 3.6 10n 3.6 10.1n 0 20n 0 20.1667n 3.6)
VBNH bnh 0 PWL(0 3.6 0.5n 3.6 0.6n 0 10n 0 10.1n 3.6)
VEVH evh 0 PWL(0 0 2n 0 2.1n 3.6 6n 3.6 6.1n 0)
XH 0 vdd bh bnh 0 0 evh h0 h1 vdd 0 hvd_carry
COP0 op0 0 25f
COP1 op1 0 25f
CH0 h0 0 25f
CH1 h1 0 25f

.control
tran 5p 21.6667n 0 20p
meas tran q_op INTEG i(vbop) FROM=20n TO=21.6667n
meas tran q_history INTEG i(vbh) FROM=20n TO=21.6667n
meas tran rb_before FIND v(xh.rb) AT=19.9n
let cap_op = -q_op / 3.6
let cap_history = -q_history / 3.6
echo "cap_op = $&cap_op"
echo "cap_history = $&cap_history"
echo "rb_before = $&rb_before"
.endc
.end

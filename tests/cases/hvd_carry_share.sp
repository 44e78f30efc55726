hvd_carry without its keepers at tt: x1 shares its charge with t and rb, against their capacitances
* Runs in a folder holding the kit's .spiceinit and hvd_carry_open.cdl: PDK=ihp-sg13g2 ngspice -b hvd_carry_share.sp
* hvd_carry_open.cdl is cells/hvd_carry.cdl with an X before each device, MKEEP0 and MKEEP1 removed and
* x1, t and rb brought out as ports.

* CORNER
.lib cornerMOShv.lib mos_tt
.temp 25

.include hvd_carry_open.cdl

* BENCH: the worst pair of the share bench at tt
* cycle 1, A=0 B=1, no carry in: t and rb discharge through MPAN, MB and the foot
* cycle 2, A=0 B=0, C1I at 11.5 ns: C1O stays low, and x1 meets t and rb with no path to ground
VVDD vdd 0 3.3
VEVAL eval 0 PULSE(0 3.3 1n 0.1n 0.1n 4.9n 10n 2)
VB b 0 PWL(0 3.3 8n 3.3 8.1n 0)
VBN bn 0 PWL(0 0 8n 0 8.1n 3.3)
VC1 c1 0 PWL(0 0 11.5n 0 11.6n 3.3)
XS 0 vdd b bn 0 c1 eval s0 s1 vdd 0 xs ts rbs hvd_carry
* capacitance of x1 over the swing of the share, in the second cycle without its carry:
* 5 uA drawn from 12 ns, timed between 10 % and 90 % of that swing
XCX 0 vdd b bn 0 0 eval cx0 cx1 vdd 0 xx tx rbx hvd_carry
ICX xx 0 PWL(0 0 12n 0 12.001n 5u)
* capacitance of t and rb together over their swing, in the same state: 5 uA fed into t from 12 ns
XCT 0 vdd b bn 0 0 eval ct0 ct1 vdd 0 xt tt rbt hvd_carry
ICT 0 tt PWL(0 0 12n 0 12.001n 5u)
CS0 s0 0 2f
CS1 s1 0 2f
CX0 cx0 0 2f
CX1 cx1 0 2f
CT0 ct0 0 2f
CT1 ct1 0 2f

.control
tran 5p 16n
meas tran x_before FIND v(xs) AT=11.5n
meas tran t_before FIND v(ts) AT=11.5n
meas tran x_low MIN v(xs) FROM=11.5n TO=16n
meas tran x_end FIND v(xs) AT=15n
meas tran t_end FIND v(ts) AT=15n
let dx = x_before - x_end
let dt = t_end - t_before
let x_hi = x_before - 0.1 * dx
let x_lo = x_end + 0.1 * dx
let t_lo = t_before + 0.1 * dt
let t_hi = t_end - 0.1 * dt
meas tran time_x TRIG v(xx) VAL=$&x_hi FALL=1 TD=12n TARG v(xx) VAL=$&x_lo FALL=1 TD=12n
meas tran time_t TRIG v(tt) VAL=$&t_lo RISE=1 TD=12n TARG v(tt) VAL=$&t_hi RISE=1 TD=12n
let cap_x = 5e-6 * time_x / (x_hi - x_lo)
let cap_int = 5e-6 * time_t / (t_hi - t_lo)
let droop = x_before - x_low
let step = x_before - t_before
echo "cap_x = $&cap_x"
echo "cap_int = $&cap_int"
echo "droop = $&droop"
echo "step = $&step"
echo "x_end = $&x_end"
echo "t_end = $&t_end"
.endc
.end

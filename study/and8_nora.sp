hvd_and8_nora before layout: slowdown of Y by its keeper stack, on the schematic
* Needs the kit's .spiceinit in this folder: PDK=ihp-sg13g2 ngspice -b and8_nora.sp
* The schematic is cells/hvd_and8_nora.cdl with an X before each device, in and8_nora.cdl here.

* CORNER
* ss: mos_ss, vdd=3.0, 125 C; ff: mos_ff, vdd=3.6, -40 C
.lib cornerMOShv.lib mos_tt
.param vdd=3.3
.temp 25
.include and8_nora.cdl

* all eight inputs high, EVAL rises at 1 ns; the second copy holds yn low, so its keeper stays off
VDD vdd 0 {vdd}
VEV eval 0 PULSE(0 {vdd} 1n 0.1n 0.1n 4.9n 10n 1)
VHI hi 0 {vdd}
XK hi hi hi hi hi hi hi hi eval yk vdd 0 hvd_and8_nora
XN hi hi hi hi hi hi hi hi eval yn vdd 0 hvd_and8_nora
VOFF xn.yn 0 0
CK yk 0 5f
CN yn 0 5f

.control
tran 5p 10n
let half = v(vdd)[0] / 2
meas tran node TRIG v(eval) VAL=$&half RISE=1 TARG v(xk.xa) VAL=$&half FALL=1
meas tran kept TRIG v(eval) VAL=$&half RISE=1 TARG v(yk) VAL=$&half RISE=1
meas tran free TRIG v(eval) VAL=$&half RISE=1 TARG v(yn) VAL=$&half RISE=1
let slowdown = 100 * ((kept - node) / (free - node) - 1)
echo "slowdown = $&slowdown"
.endc
.end

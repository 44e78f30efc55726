hvd_pch at tt: evaluation of x with and without its keeper, and the currents that set it
* Runs in a folder holding the kit's .spiceinit, hvd_pch_open.cdl and hvd_pch_bare.cdl:
*   PDK=ihp-sg13g2 ngspice -b hvd_pch_keeper_currents.sp
* hvd_pch_open.cdl is cells/hvd_pch.cdl with an X before each device and x brought out as a port;
* hvd_pch_bare.cdl is the same without MKEEP, as the subcircuit hvd_pch_bare.

* CORNER
.lib cornerMOShv.lib mos_tt
.temp 25

.include hvd_pch_open.cdl
.include hvd_pch_bare.cdl

VVDD vdd 0 3.3
* CURRENTS: x held by a source, which supplies what the node loses, with A and EVAL high
VXK xk 0 3.3
VXB xb 0 3.3
XK vdd vdd yk vdd 0 xk hvd_pch
XB vdd vdd yb vdd 0 xb hvd_pch_bare
* EVALUATION: x free, A high, EVAL rising at 1 ns
VEVAL eval 0 PWL(0 0 1n 0 1.1n 3.3)
XEK vdd eval yek vdd 0 xek hvd_pch
XEB vdd eval yeb vdd 0 xeb hvd_pch_bare
CK yk 0 2f
CB yb 0 2f
CEK yek 0 2f
CEB yeb 0 2f

.control
dc vxk 1.65 3.3 0.01
let ik = -i(vxk)
wrdata keeper.txt ik
dc vxb 1.65 3.3 0.01
let ib = -i(vxb)
wrdata bare.txt ib
tran 1p 3n
meas tran tk TRIG v(eval) VAL=1.65 RISE=1 TARG v(xek) VAL=1.65 FALL=1
meas tran tb TRIG v(eval) VAL=1.65 RISE=1 TARG v(xeb) VAL=1.65 FALL=1
let slowdown = 100 * (tk / tb - 1)
echo "slowdown = $&slowdown"
.endc
.end

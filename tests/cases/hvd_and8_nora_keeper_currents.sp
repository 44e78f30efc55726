hvd_and8_nora at tt: rise of Y with and without its keeper stack, and the currents that set it
* Runs in a folder holding the kit's .spiceinit, hvd_and8_nora.cdl and hvd_and8_nora_bare.cdl:
*   PDK=ihp-sg13g2 ngspice -b hvd_and8_nora_keeper_currents.sp
* hvd_and8_nora.cdl is cells/hvd_and8_nora.cdl with an X before each device; hvd_and8_nora_bare.cdl is
* the same without MKEEPY1 to MKEEPY3, as the subcircuit hvd_and8_nora_bare.

* CORNER
.lib cornerMOShv.lib mos_tt
.temp 25

.include hvd_and8_nora.cdl
.include hvd_and8_nora_bare.cdl

* CURRENTS: Y held by a source, which takes what the p-stage gives less what the keeper draws,
* with every input and EVAL high, so xa and xb are low
VVDD vdd 0 3.3
VYK yk 0 0
VYB yb 0 0
XK vdd vdd vdd vdd vdd vdd vdd vdd vdd yk vdd 0 hvd_and8_nora
XB vdd vdd vdd vdd vdd vdd vdd vdd vdd yb vdd 0 hvd_and8_nora_bare
* EVALUATION: Y free with 2 fF, every input high, EVAL rising at 1 ns
VEVAL eval 0 PWL(0 0 1n 0 1.1n 3.3)
XEK vdd vdd vdd vdd vdd vdd vdd vdd eval yek vdd 0 hvd_and8_nora
XEB vdd vdd vdd vdd vdd vdd vdd vdd eval yeb vdd 0 hvd_and8_nora_bare
CEK yek 0 2f
CEB yeb 0 2f

.control
dc vyk 0 1.65 0.01
let ik = i(vyk)
wrdata keeper.txt ik
dc vyb 0 1.65 0.01
let ib = i(vyb)
wrdata bare.txt ib
tran 1p 3n
meas tran tk TRIG v(xek.xb) VAL=1.65 FALL=1 TARG v(yek) VAL=1.65 RISE=1
meas tran tb TRIG v(xeb.xb) VAL=1.65 FALL=1 TARG v(yeb) VAL=1.65 RISE=1
let slowdown = 100 * (tk / tb - 1)
echo "slowdown = $&slowdown"
.endc
.end

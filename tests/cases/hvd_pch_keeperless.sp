hvd_pch without its keeper at tt and 125 C: capacitance, droop and leakage of the dynamic node x
* Runs in a folder holding the kit's .spiceinit and hvd_pch_open.cdl: PDK=ihp-sg13g2 ngspice -b hvd_pch_keeperless.sp
* hvd_pch_open.cdl is cells/hvd_pch.cdl with an X before each device, MKEEP removed and x brought out as a port.

* CORNER
.lib cornerMOShv.lib mos_tt
.temp 125

.include hvd_pch_open.cdl

* BENCH: A low, so the pull-down is off; EVAL rises at 1 ns and lifts x a little through MPRE
VVDD vdd 0 3.3
VEVAL eval 0 PWL(0 0 1n 0 1.1n 3.3)
* capacitance: 1 uA drawn from x for 1 ns, from 2 ns
XCAP 0 eval yc vdd 0 xc hvd_pch
IC xc 0 PULSE(0 1u 2n 1p 1p 1n 1)
* droop: x left floating for 10 us
XDROOP 0 eval yd vdd 0 xd hvd_pch
* leakage: x held by a source at the mean voltage of the droop, which supplies what the node loses
XLEAK 0 eval yl vdd 0 xl hvd_pch
VX xl 0 3.3
CY1 yc 0 2f
CY2 yd 0 2f
CY3 yl 0 2f

.control
tran 5p 4n
meas tran before FIND v(xc) AT=1.9n
meas tran after FIND v(xc) AT=3.1n
let cap = 1e-6 * 1e-9 / (before - after)
echo "cap = $&cap"
tran 10n 11u
meas tran start FIND v(xd) AT=1u
meas tran end FIND v(xd) AT=11u
let droop = start - end
let mean = (start + end) / 2
echo "droop = $&droop"
echo "span = 1e-05"
alter vx dc = $&mean
tran 10n 3u
meas tran current FIND i(vx) AT=3u
let leak = -current
echo "leak = $&leak"
.endc
.end

hvd_pch at tt: EVAL to Y with A high, 0.25 ns input slew, 25 fF load
* Runs in a folder holding the kit's .spiceinit and hvd_pch.cdl: PDK=ihp-sg13g2 ngspice -b hvd_pch_point.sp
* That hvd_pch.cdl is cells/hvd_pch.cdl with an X before each device, as the kit's MOS models are subcircuits.

* CORNER
.lib cornerMOShv.lib mos_tt
.temp 25
.option method=gear reltol=1e-4 abstol=1e-12 chgtol=1e-16

.include hvd_pch.cdl

* BENCH
* EVAL takes 0.41667 ns from rail to rail, which is 0.25 ns from 20 % to 80 %
VVDD vdd 0 3.3
VVSS vss 0 0
VA a 0 3.3
VEVAL eval 0 PWL(0 0 1n 0 1.41667n 3.3 5n 3.3 5.41667n 0)
XDUT a eval y vdd vss hvd_pch
CY y 0 25f

.tran 2p 9n 0 20p

* DELAY
.meas tran delay_rise TRIG v(eval) VAL=1.65 RISE=1 TARG v(y) VAL=1.65 RISE=1
.meas tran delay_fall TRIG v(eval) VAL=1.65 FALL=1 TARG v(y) VAL=1.65 FALL=1

* ENERGY
* Each window runs from the start of the ramp to 3 ns past its end. The supply current at the end of a
* window is counted as leakage over the whole window and taken off; after precharge it still carries a
* slow tail of some 20 nA, which costs well under 1 fJ.
.meas tran charge_rise INTEG i(vvdd) FROM=1n TO=4.41667n
.meas tran leak_rise FIND i(vvdd) AT=4.41667n
.meas tran charge_fall INTEG i(vvdd) FROM=5n TO=8.41667n
.meas tran leak_fall FIND i(vvdd) AT=8.41667n
.meas tran energy_rise PARAM='-3.3*(charge_rise - leak_rise*3.41667e-9) - 25e-15*3.3*3.3'
.meas tran energy_fall PARAM='-3.3*(charge_fall - leak_fall*3.41667e-9)'

.end

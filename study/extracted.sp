Central cells after extraction: carry chain, sum, precharge and charge sharing
* Needs the kit's .spiceinit in this folder and the netlist of signoff extract:
*   signoff extract signoff/hvlib.toml hvd_carry hvd_sum, then PDK=ihp-sg13g2 ngspice -b extracted.sp

* CORNER
* ss: mos_ss, vdd=3.0, 125 C; ff: mos_ff, vdd=3.6, -40 C
.lib cornerMOShv.lib mos_tt
.param vdd=3.3
.temp 25


.include ../build/extracted/hvd_carry.spice
.include ../build/extracted/hvd_sum.spice
.include bench.inc
.end

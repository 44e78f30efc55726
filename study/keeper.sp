Keeper against the weakest pull-down of the central cells
* Needs the kit's .spiceinit in this folder: PDK=ihp-sg13g2 ngspice -b keeper.sp

* CORNER
* ss: mos_ss, vdd=3.0, 125 C; ff: mos_ff, vdd=3.6, -40 C
.lib cornerMOShv.lib mos_tt
.param vdd=3.3
.temp 25

VDD vdd 0 {vdd}

* KEEPER
* on with its output low, with the whole supply across it
VK kd 0 0
XK kd 0 vdd vdd sg13_hv_pmos w=0.3u l=0.58u

* PULL-DOWN
* carry in, propagate, B_N and foot in series, every gate high, top at the supply
VP vdd ps 0
XN1 ps vdd n1 0 sg13_hv_nmos w=1.4u l=0.45u
XN2 n1 vdd n2 0 sg13_hv_nmos w=1.4u l=0.45u
XN3 n2 vdd n3 0 sg13_hv_nmos w=1.4u l=0.45u
XN4 n3 vdd 0 0 sg13_hv_nmos w=1.4u l=0.45u

.control
op
let keeper_ua = 1e6 * i(vk)
let stack_ua = 1e6 * i(vp)
let ratio = stack_ua / keeper_ua
echo "keeper_ua = $&keeper_ua"
echo "stack_ua = $&stack_ua"
echo "ratio = $&ratio"
.endc
.end

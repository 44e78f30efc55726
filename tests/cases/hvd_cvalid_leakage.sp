hvd_cvalid at tt: off currents of the devices that leak with C0 and C1 low
* Runs in a folder holding the kit's .spiceinit: PDK=ihp-sg13g2 ngspice -b hvd_cvalid_leakage.sp
* With both inputs low, nz is at VDD and V at 0 V. MN0 and MN1 hold off the full supply between nz and
* VSS, and MPOUT between VDD and V. The devices that conduct have no voltage across them.
* pre_layout=0 as on the devices of the extracted netlist. With the model's default of 1 the pmos
* draws twice the off current (0.45 pA against 0.22 pA).

* CORNER
.lib cornerMOShv.lib mos_tt
.temp 25

* MN0 and MN1: drain at VDD, gate, source and bulk at VSS
VDN dn 0 3.3
XMN dn 0 0 0 sg13_hv_nmos W=0.6u L=0.45u pre_layout=0
* MPOUT: gate, source and NWell at VDD, drain at VSS
VSP sp 0 3.3
XMP 0 sp sp sp sg13_hv_pmos W=2.0u L=0.45u pre_layout=0

.control
op
let n_off = -i(vdn)
let p_off = -i(vsp)
let hand_pw = 3.3 * (2 * n_off + p_off) * 1e12
echo "n_off = $&n_off"
echo "p_off = $&p_off"
echo "hand_pw = $&hand_pw"
.endc
.end

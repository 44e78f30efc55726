hvd_pch at tt: setup and hold of A rising, 0.25 ns slews, 25 fF load
* Runs in a folder holding the kit's .spiceinit and hvd_pch.cdl: PDK=ihp-sg13g2 ngspice -b hvd_pch_constraints.sp
* That hvd_pch.cdl is cells/hvd_pch.cdl with an X before each device, as the kit's MOS models are subcircuits.

* CORNER
.lib cornerMOShv.lib mos_tt
.temp 25
.option method=gear reltol=1e-4 abstol=1e-12 chgtol=1e-16

.include hvd_pch.cdl

* TIMING
* A ramp of 0.41667 ns from rail to rail is 0.25 ns from 20 % to 80 %. Both EVAL edges have their
* 50 % point at edge; setup and hold are the offsets of the 50 % point of A from there.
.param ramp={0.25e-9/0.6}
.param edge=2.5e-9
.param setup=2e-9
.param hold=0

VVDD vdd 0 3.3
VVSS vss 0 0

* SETUP BENCH
VEVAL_SETUP eval_setup 0 PWL(0 0 {edge-ramp/2} 0 {edge+ramp/2} 3.3)
VA_SETUP a_setup 0 PWL(0 0 {edge-setup-ramp/2} 0 {edge-setup+ramp/2} 3.3)
XSETUP a_setup eval_setup y_setup vdd vss hvd_pch
CY_SETUP y_setup 0 25f

* HOLD BENCH
VEVAL_HOLD eval_hold 0 PWL(0 0 0.3n 0 0.4n 3.3 {edge-ramp/2} 3.3 {edge+ramp/2} 0)
VA_HOLD a_hold 0 PWL(0 0 {edge+hold-ramp/2} 0 {edge+hold+ramp/2} 3.3)
XHOLD a_hold eval_hold y_hold vdd vss hvd_pch
CY_HOLD y_hold 0 25f

.control
* Vectors made by let live in the current plot, and every tran starts a new one, so the loop
* counter is kept in the const plot and each step returns there.
let step = 0

* REFERENCE
* A settles 2 ns before EVAL rises.
tran 5p 5n 0 20p
meas tran reference TRIG v(eval_setup) VAL=1.65 RISE=1 TARG v(y_setup) VAL=1.65 RISE=1
echo "reference=$&reference"
destroy
setplot const

* SWEEP
* Both benches step together in 5 ps, setup from 0 to 75 ps and hold from -120 to -45 ps, so
* that one transient gives a point of each.
while step < 16
  let setup_offset = 5e-12 * step
  let hold_offset = -120e-12 + 5e-12 * step
  alterparam setup = $&setup_offset
  alterparam hold = $&hold_offset
  reset
  tran 5p 5n 0 20p
  meas tran delay TRIG v(eval_setup) VAL=1.65 RISE=1 TARG v(y_setup) VAL=1.65 RISE=1
  meas tran peak MAX v(y_hold)
  echo "setup=$&setup_offset delay=$&delay hold=$&hold_offset peak=$&peak"
  destroy
  setplot const
  let step = step + 1
end
.endc

.end

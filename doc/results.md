# Results

These are the results of the CI run of commit 9729224 on a clean clone with an empty HOME, restricted with taskset to two cores of an eight-core machine, while the full share pair list of hvd_and8_nora ran on the six others (Keeper and charge-sharing benches, section hvd_and8_nora). It gives both the figures and the step times. No simulation sets `rshunt` (Characterisation). This landing adds hvd_and8_nora. Its other changes to the figures of the earlier cells come from the characteriser's longer set-up steps (section What the set-up step moved). The section What the repair moved is from the runs of 1080458 and is kept for its record of the shunt's removal.

## Sign-off

The verdict line of `signoff run signoff/hvlib.toml` was:

    SIGNOFF OPEN hvlib (not signed off): 2 passed; open: drc, abutment, lvs, pex, lef, original, routed, logic, liberty, arcs, spec, faults; not applicable: goals

lock and rebuilt passed. Every other check is open only for what is not built yet, each with its row in signoff/pending. routed passed for every drawn row cell and is open for the six row cells not drawn yet. spec passed keeper_hold and charge_share. faults caught five of its six entries and is open for keeper_contact_hold, a listed miss whose runs give no value (Keeper and charge-sharing benches, section Faults).

| cell | drc | lvs | pex | lef | original | logic (tt, ss, ff) | liberty | arcs |
|---|---|---|---|---|---|---|---|---|
| hv_tap | pass | pass | pass | pass | not compared (no device) | no output | no Liberty (no output) | none |
| hv_fill | pass | pass | pass | pass | not compared (no device) | no output | no Liberty (no output) | none |
| hvd_pch | pass | pass | pass | pass | pass | pass, 11 steps | pass | pass |
| hvd_carry | pass | pass, 18 devices | pass | pass | pass | pass, 72 steps per output | pass | pass |
| hvd_sum | pass | pass, 14 devices | pass | pass | pass | pass, 59 steps | pass | pass |
| hvd_celem_a | pass | pass, 8 devices | pass | pass | pass | pass, 13 steps | pass | pass |
| hvd_cvalid | pass | pass, 6 devices | pass | pass | pass | pass, 10 steps | pass | pass |
| hvd_and4_domino | pass | pass, 9 devices | pass | pass | pass | pass, 53 steps | pass | pass |
| hvd_and8_nora | pass | pass, 29 devices | pass | pass | pass | pass, 555 steps | pass | pass |

Each logic step is judged against both the Verilog model and Liberty's function. Abutment passed on 171 side-by-side junctions in 17 rows of 5.88 um, with the nine drawn cells meeting themselves and each other in every flip. rebuilt held 24 committed views equal to the rebuilt ones, among them the three Liberty files, the nine Verilog models and the two bench decks.

## Routed block

hv_demo, placed and routed by OpenROAD-flow-scripts on the hvSite platform (Routed block). signoff's routed check found every drawn row cell in the block as now drawn, no violation in the kit's KLayout deck, and 210 devices matching in lvs.

| figure | value | hand check |
|---|---|---|
| die | 58.56 by 70.56 um, 4,132 um2 | |
| core | 38.40 by 47.04 um, 1,806.3 um2, 8 rows of 80 sites | 80 x 0.48 by 8 x 5.88 |
| logic cells | 17 instances, 1,089.4 um2 | 4 x 90.32 + 4 x 84.67 + 3 x 28.22 + 4 x 22.58 + 45.16 + 169.34 = 1,089.4 |
| taps | 23 hv_tap, 259.7 um2 | 23 x 11.29 |
| fill | 162 hv_fill, 457.2 um2 | 162 x 2.82; cells, taps and fill together give the core's 1,806.3 |
| utilisation | 60.3 % logic, 74.7 % with taps | |
| devices in lvs | 210 | 4 x 18 + 4 x 14 + 2 x 6 + 8 + 4 x 6 + 9 + 29 |
| widest row between two taps | 34.56 um of 37.92 um | 38.40 - 2 x 1.92, in the rows with end taps only |
| bench on the routed netlist | 1,540 cases, 0 errors | |
| flow, tap check and bench wall time | about 124 s on two cores | |

The routing used Metal2 to Metal5 with no violation left by the detailed router and no antenna violation in its check. Against the Liberty's limits of 1.5 ns and 200 fF, the flow counted no slew or capacitance violation. The worst net is EVAL, which hvd_celem_a drives into eleven dynamic cells: 140 fF and a slew of 0.84 ns at tt, in an OpenROAD run on the routed database of 7295be8 with the flow's global-route estimate, which was not repeated here. An EVAL driver waits for hv_buf_x4.

| fault | caught by | what the check saw |
|---|---|---|
| keeper contact of hvd_pch removed | lvs of hvd_pch | an sg13_hv_pmos gate on a net of its own |
| ThickGateOx opened over the left foot of hvd_carry | lvs of hvd_carry | one sg13_lv_nmos in the layout, none in the schematic |
| A and the carry in swapped in hvd_carry | logic of hvd_carry | 7 of 72 steps differ from Liberty's function at tt |
| carry rails of bit 2 swapped at its hvd_sum in hv_demo | the bench of hv_demo, as a [[fault]] command | exit 1 and the bench's lines of expected sums |
| keeper of hvd_pch removed from layout and schematic | spec keeper_hold | 33.3 % of VDD at ff and 125 C (66.2 % with the shunt) |
| keeper contact of hvd_pch removed (second entry) | missed by spec keeper_hold, listed | the runs give no value: the bench's probe of x names a net that the failed match left unnamed |

## Liberty against signoff's ngspice runs

The arcs check simulated 415 items of the seven characterised cells at three corners. All passed. The largest difference in delay from signoff's own runs is now 1.6 % (hvd_carry tt, EVAL to C0O falling, 600 ps, 2 fF: 566.9 ps against 459.7 to 558.2 ps over the side states), and every other is within 0.3 %. The three precharge delays at ss and 200 fF that were 3.7 to 4.0 % off in the runs of 1080458 now agree with signoff's.

| item | Liberty of 1080458 | Liberty now | signoff's ngspice |
|---|---|---|---|
| hvd_and4_domino ss, EVAL to Y falling, 100 ps, 200 fF | 1066 ps | 1110 ps | 1110 ps |
| hvd_carry ss, EVAL to C1O falling, 30 ps, 200 fF | 2025 ps | 2104 ps | 1921 to 2105 ps over the side states |
| hvd_pch ss, EVAL to Y falling, 30 ps, 200 fF | 902.1 ps | 936.9 ps | 937 ps |

Their outputs had not finished rising when EVAL fell (section What the set-up step moved). signoff's arcs of hvd_and8_nora agree within 0.2 %, the largest being V2 to Y at ss with 200 fF (2858 ps against 2852 ps). Capacitance, leakage of each state and energy lie within signoff's factor of 1.35. signoff's leakage of every state of the earlier cells agreed with the Liberty to four digits, at its configured gmin and at 1e-15. hvd_and8_nora agrees to four digits in its precharge state, but in the evaluated state with all inputs high the Liberty gives 3.641 pW at tt and 9.734 pW at ff against signoff's 3.047 pW and 9.192 pW. The characteriser reaches that state by evaluating, and signoff solves for it from the operating point. Which inner nodes account for the difference was not examined. Its capacitance is charge over swing from the operating point, which is the start of the nominal figures. The capacitance ranges, whose upper end is the discharged stack, are not simulated by signoff, and a hand-written deck stands in (Characterisation, section Cross-check). The setup and hold of the dynamic cells are not simulated by signoff (Characterisation, section Setup and hold).

Delays at an input slew of 0.25 ns and a load of 25 fF, from lib/:

| cell | arc | tt (ps) | ss (ps) | ff (ps) |
|---|---|---|---|---|
| hvd_pch | A to Y rising | 207 | 322 | 136 |
| hvd_pch | EVAL to Y rising | 213 | 327 | 149 |
| hvd_pch | EVAL to Y falling | 321 | 436 | 262 |
| hvd_carry | C1I to C1O rising | 299 | 444 | 211 |
| hvd_carry | EVAL to C1O rising | 338 | 529 | 234 |
| hvd_carry | EVAL to C1O falling | 569 | 818 | 437 |
| hvd_sum | C0I to S rising | 283 | 432 | 194 |
| hvd_sum | EVAL to S rising | 335 | 528 | 231 |
| hvd_sum | EVAL to S falling | 440 | 627 | 343 |
| hvd_celem_a | A to Z rising | 247 | 378 | 174 |
| hvd_celem_a | A to Z falling | 271 | 363 | 220 |
| hvd_celem_a | B to Z rising | 234 | 366 | 155 |
| hvd_cvalid | C0 to V rising | 253 | 368 | 186 |
| hvd_cvalid | C0 to V falling | 312 | 448 | 243 |
| hvd_cvalid | C1 to V rising | 234 | 347 | 167 |
| hvd_and4_domino | A to Y rising | 308 | 461 | 218 |
| hvd_and4_domino | D to Y rising | 338 | 530 | 232 |
| hvd_and4_domino | EVAL to Y rising | 344 | 542 | 240 |
| hvd_and4_domino | EVAL to Y falling | 402 | 566 | 316 |
| hvd_and8_nora | V4 to Y rising | 458 | 704 | 315 |
| hvd_and8_nora | V0 to Y rising | 483 | 737 | 332 |
| hvd_and8_nora | V3 to Y rising | 512 | 806 | 344 |
| hvd_and8_nora | EVAL to Y rising | 563 | 889 | 386 |
| hvd_and8_nora | EVAL to Y falling | 269 | 363 | 219 |

The C0 rail of hvd_carry is within 2 ps of the C1 rail. Its precharge is slow because its output nmos is 0.60 um wide (Cells, section Sizing of the central cells). The hand-written decks of tests/cases/ gave, on the schematic of hvd_pch at tt, 222 ps and 339 ps for EVAL to Y rising and falling against 213 ps and 321 ps in Liberty, and a setup of A rising of 30 ps and a hold of -85 ps against 31 ps and -78 ps.

| cell | area (um2) | leakage tt (pW) | leakage ss (pW) | leakage ff (pW) | with the shunt: tt, ss, ff (pW) |
|---|---|---|---|---|---|
| hv_tap | 11.29 | | | | |
| hv_fill | 2.82 | | | | |
| hvd_pch | 28.22 | 1.15 | 137 | 4.03 | 201, 302, 242 |
| hvd_carry | 90.32 | 2.62 | 304 | 9.19 | 435, 661, 523 |
| hvd_sum | 84.67 | 1.16 | 137 | 3.53 | 263, 354, 315 |
| hvd_celem_a | 28.22 | 1.31 | 171 | 5.78 | 259, 386, 313 |
| hvd_cvalid | 22.58 | 0.894 | 119 | 2.21 | 190, 275, 227 |
| hvd_and4_domino | 45.16 | 1.02 | 133 | 4.02 | 253, 341, 304 |
| hvd_and8_nora | 169.34 | 3.26 | 373 | 13.0 | |

Leakage is the mean of three states, from lib/ as committed in 9729224, where the earlier cells' leakage is that of 1080458. The last column is the Liberty of 44fce1f, characterised with `rshunt=1e12`, whose figures were the shunt's current. The ss corner runs at 125 C, where the devices leak a hundred times more than at 25 C. The hand check of hvd_cvalid with both inputs low gives 1.19 pW from the off currents of MN0, MN1 and MPOUT, and the Liberty 1.19 pW (Characterisation, section Cross-check). signoff's figures for wiring were 0.27 fF for hv_tap, 0.16 fF for hv_fill, 3.36 fF for hvd_pch, 14.31 fF for hvd_carry, 13.47 fF for hvd_sum, 4.19 fF for hvd_celem_a, 2.81 fF for hvd_cvalid, 4.49 fF for hvd_and4_domino and 18.72 fF for hvd_and8_nora. Each output pin's max_capacitance is 200 fF and the library's default_max_transition 1.5 ns, the edges of the tables.

## What the set-up step moved

The characteriser's set-up steps now wait 3 ns plus 40 ns per pF of load (Characterisation, section Delay, slew and energy). Only the EVAL fall arcs of the domino cells at 200 fF moved by more than 0.5 %, almost all at ss. These are the largest changes of lib/ against 581bcab, over every table point.

| cell | corner | EVAL fall delay, 30 ps, 200 fF | fall energy, 1.5 ns, 200 fF |
|---|---|---|---|
| hvd_pch | ss | 902 to 937 ps (+3.8 %) | 0.233 to 0.173 pJ (-25.6 %) |
| hvd_carry | ss | 2026 to 2106 ps (+3.9 %) | 0.348 to 0.269 pJ (-22.6 %) |
| hvd_sum | ss | 1261 to 1384 ps (+9.8 %) | 0.388 to 0.230 pJ (-40.7 %) |
| hvd_and4_domino | ss | 1043 to 1092 ps (+4.7 %) | 0.325 to 0.232 pJ (-28.8 %) |

At tt the fall energies at 200 fF fell by 1.5 to 5.6 % and hvd_sum's fall delay there rose by 0.8 %. At ff nothing moved by more than 0.5 %, and hvd_celem_a and hvd_cvalid did not move by more than 0.15 % anywhere. The old energies at 200 fF had stood well above those at 70 fF, where every other column of the same tables falls or stays level, because they held the rest of the output's rise.

## What the repair moved

In the runs of 1080458, removing the shunt changed the Liberty beyond its leakage, because a stack node that no device reaches now starts where the devices' leakage holds it instead of at 0 V. These are the largest changes of lib/ against 44fce1f, over every table point.

| figure | largest change | where |
|---|---|---|
| leakage | 190 to 660 pW down to 0.9 to 304 pW | every cell (table above) |
| delay | +4.9 ps (+10 %), 47.5 to 52.4 ps | hvd_carry ff, EVAL to C0O rising, 1.5 ns, 2 fF |
| delay, elsewhere | at most 4.3 ps | hvd_carry tt, C1I to C1O rising, 1.5 ns, 2 fF |
| delay at 0.25 ns and 25 fF | at most 3 ps | the delay table above |
| slew | -3.1 ps (-2 %) | hvd_carry ff, EVAL to C1O rising |
| energy | +7.3 %, 0.437 to 0.469 pJ | hvd_carry ff, EVAL to C0O rising |
| setup | +59 ps, 242 to 301 ps | hvd_sum ff, A rising to EVAL, 0.05 ns EVAL slew, 1.0 ns data slew |
| hold | -14 ps | hvd_sum ss, A rising from EVAL falling |
| capacitance, nominal | -49 %, 2.68 to 1.32 fF | hvd_carry ff, B rising |
| capacitance, range | upper end within -2 % to +7 % of the shunted nominal | every pin |

The nominal capacitance is now that of the operating point, which signoff simulates again. With the shunt every such node had started at 0 V, as after an evaluate that discharged it, and the upper end of the new ranges keeps that figure (Characterisation, section Capacitance and leakage). The setup and hold searches step by 11.7 ps and 13.7 ps, so the two constraint changes are five steps and one. The keeper and share benches moved by less than 0.004 points in their judged figures. The keeper ratio at ff rose from 0.34 to 0.38 (Keeper and charge-sharing benches, section What the shunt moved).

## CI wall time

The run of 9729224 on two cores, against the two-core run of 1080458.

| step | 9729224 (s) | 1080458 (s) |
|---|---|---|
| install (pip) | 4 | 3 |
| test (`make test`) | 60 | 14 |
| make: characterisation | 1614 | 1037 |
| make: flow of hv_demo, tap check and bench | about 124 | 63 |
| make: `signoff run` | about 2842 | about 1000 |
| make, whole | 4590 | 2181 |
| whole of .ci/run | 4654 | 2198 |

The characteriser ran 291 tasks with 14,636 transients, 3,205 s of ngspice: 1,498 s of delay tables, 1,247 s of constraint searches, 449 s of capacitance and 11 s of leakage. hvd_and8_nora brought 60 tasks, and each set-up step of a delay transient now waits up to 8 ns longer at 200 fF. Within `signoff run` the longest checks were spec (2,392 s), arcs (1,469 s), logic (1,296 s) and faults (452 s), side by side. spec is the keeper and share decks at three corners, and the share deck has grown from 514 to 1,541 instances (Keeper and charge-sharing benches, section Cost). The test step now holds four ngspice runs of hvd_and8_nora's schematic.

Two cores now take 77.6 minutes for the nine drawn cells, past the 60 minutes that CI may take, and the overrun is on signoff/pending as heavyoxide:budget:ci. On the same machine the spec check took 24.8 minutes on four cores and the characterisation 8.5 minutes on six.

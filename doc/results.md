# Results

This landing adds the six static cells (hv_inv_x1, hv_buf_x4, hv_nand2_x1, hv_nand4_x1, hv_nor2_x1 and hvs_addcell), puts them into hv_demo, and sets them beside the kit's own cells (section Our cells beside the kit's). The section Sign-off, the static cells' rows of the other sections and the column of 4cf5af8 in CI wall time and CI cost are from the CI run of 4cf5af8 on all eight cores of the machine, on a clean clone with an empty HOME and shared/ beside it. The Liberty of the nine earlier cells and the committed views of every cell were rebuilt equal to the last digit in that run. The runs of 59c678d, 2517a4d, 94281d8 and 723db73 measured CI for the nine drawn cells and gave the projection of section CI budget. The keeper and share runs before and after their cut into pieces are from 8e22d8d and a384687. The figures of the nine earlier cells are from the CI run of commit e527edc on two cores; the Liberty files of e527edc are those of 9729224 to the last digit. No simulation sets `rshunt` (Characterisation). The sections What the set-up step moved and What the repair moved are from the runs of 9729224 and 1080458 and are kept as a record.

## Sign-off

The verdict line of `signoff run signoff/hvlib.toml` in the CI run of 4cf5af8 was:

    SIGNOFF OPEN hvlib (not signed off): 4 passed; open: drc, lvs, pex, lef, original, logic, liberty, arcs, spec, faults; not applicable: goals

lock, rebuilt, routed and abutment passed. rebuilt held 53 committed views equal to the rebuilt ones, among them the three Liberty files, the fifteen Verilog models, the 18 bench pieces and doc/kit_comparison.md. routed found every drawn row cell in hv_demo (section Routed block), and abutment passed on 465 side-by-side junctions in 26 rows, with the fifteen drawn cells meeting themselves and each other in every flip. Every other check is open only for the three blocks, which are not built yet, each with its rows in signoff/pending. spec passed keeper_hold and charge_share at every corner, with charge_share at 9.158 % of VDD and keeper_hold at 0.0135 %. faults caught five of its six entries and is open for keeper_contact_hold, a listed miss whose runs give no value (Keeper and charge-sharing benches, section Faults). The rows of the nine earlier cells are those of e527edc, which no later landing changed.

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
| hv_inv_x1 | pass | pass, 2 devices | pass | pass | pass | pass, 3 steps | pass | pass, 27 items |
| hv_buf_x4 | pass | pass, 10 devices | pass | pass | pass | pass, 3 steps | pass | pass, 27 items |
| hv_nand2_x1 | pass | pass, 4 devices | pass | pass | pass | pass, 10 steps | pass | pass, 44 items |
| hv_nand4_x1 | pass | pass, 8 devices | pass | pass | pass | pass, 29 steps | pass | pass, 73 items |
| hv_nor2_x1 | pass | pass, 4 devices | pass | pass | pass | pass, 10 steps | pass | pass, 44 items |
| hvs_addcell | pass | pass, 38 devices | pass | pass | pass | pass, 175 steps per output | pass | pass, 153 items |

Each logic step is judged against both the Verilog model and Liberty's function. The arcs check simulated 783 items, all that the leaf cells have, and every one passed. signoff's figures for the wiring of the static cells were 1.25 fF for hv_inv_x1, 4.47 fF for hv_buf_x4, 2.22 fF for hv_nand2_x1, 3.94 fF for hv_nand4_x1, 2.11 fF for hv_nor2_x1 and 28.27 fF for hvs_addcell.

## Routed block

hv_demo, placed and routed by OpenROAD-flow-scripts on the hvSite platform (Routed block), now with the five static gates and two hvs_addcell. signoff's routed check found all fifteen drawn row cells in the block as now drawn, no violation in the kit's KLayout deck, and 318 devices matching in lvs. The figures are from a flow run of the working tree before the commit of 4cf5af8. The CI run of 4cf5af8 placed the same 28 taps in 10 rows, routed the block, and ran the bench on it with 0 errors, and its routed check matched 318 devices.

| figure | value | hand check |
|---|---|---|
| die | 58.56 by 82.32 um, 4,821 um2 | |
| core | 38.40 by 58.80 um, 2,257.9 um2, 10 rows of 80 sites | 80 x 0.48 by 10 x 5.88 |
| logic cells | 25 instances, 1,495.9 um2 | 4 x 90.32 + 4 x 84.67 + 2 x 28.22 + 28.22 + 4 x 22.58 + 45.16 + 169.34 + 33.87 + 2 x 16.93 + 16.93 + 28.22 + 11.29 + 2 x 141.12 = 1,495.9 |
| taps | 28 hv_tap, 316.1 um2 | 28 x 11.29 |
| fill | 158 hv_fill, 445.9 um2 | 158 x 2.82; cells, taps and fill together give the core's 2,257.9 |
| utilisation | 66.3 % logic, 80.3 % with taps | |
| devices in lvs | 318 | 210 of the dynamic adder + 10 + 2 x 4 + 4 + 8 + 2 + 2 x 38 |
| widest row between two taps | 34.56 um of 37.92 um | 38.40 - 2 x 1.92, in the rows with end taps only |
| bench on the routed netlist | 1,540 cases, 0 errors | |
| flow, tap check and bench wall time | 132 s on eight cores, in the CI run of 4cf5af8 | |

The routing used Metal2 to Metal5 with no violation left by the detailed router and no antenna violation in its check. Against the Liberty's limits of 1.5 ns and 200 fF, the flow counted no slew or capacitance violation. Before this landing the worst net was EVAL, which hvd_celem_a drove into eleven dynamic cells: 140 fF and a slew of 0.84 ns at tt, in an OpenROAD run on the routed database of 7295be8 with the flow's global-route estimate. hv_buf_x4 now drives it. The net's load and slew with the buffer were not measured again.

| fault | caught by | what the check saw |
|---|---|---|
| keeper contact of hvd_pch removed | lvs of hvd_pch | an sg13_hv_pmos gate on a net of its own |
| ThickGateOx opened over the left foot of hvd_carry | lvs of hvd_carry | one sg13_lv_nmos in the layout, none in the schematic |
| A and the carry in swapped in hvd_carry | logic of hvd_carry | 7 of 72 steps differ from Liberty's function at tt |
| carry rails of bit 2 swapped at its hvd_sum in hv_demo | the bench of hv_demo, as a [[fault]] command | exit 1 and the bench's lines of expected sums |
| keeper of hvd_pch removed from layout and schematic | spec keeper_hold | 33.3 % of VDD at ff and 125 C (66.2 % with the shunt) |
| keeper contact of hvd_pch removed (second entry) | missed by spec keeper_hold, listed | the runs give no value: the bench's probe of x names a net that the failed match left unnamed |

## Liberty against signoff's ngspice runs

The arcs check of e527edc simulated 415 items of the seven characterised dynamic and completion cells at three corners. All passed. That of 4cf5af8 simulated 368 more for the static cells, and all passed. Their largest difference in delay is 4.6 % (hvs_addcell ff, B to VO rising, 250 ps, 70 fF: 635.2 ps in Liberty against 476.8 to 607.4 ps over signoff's side states), with the table above signoff's slowest state, close to the 5 % that the check allows. Why the characteriser's run of the same state is slower there was not examined. The other static arcs are within 3.9 %. For the seven earlier cells the largest difference in delay from signoff's own runs is 1.6 % (hvd_carry tt, EVAL to C0O falling, 600 ps, 2 fF: 566.9 ps against 459.7 to 558.2 ps over the side states), and every other is within 0.3 %. The three precharge delays at ss and 200 fF that were 3.7 to 4.0 % off in the runs of 1080458 now agree with signoff's.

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

The static cells, at the same slew and load (for hv_buf_x4, interpolated between its loads of 8 and 32 fF):

| cell | arc | tt (ps) | ss (ps) | ff (ps) |
|---|---|---|---|---|
| hv_inv_x1 | A to Y rising | 207 | 269 | 169 |
| hv_inv_x1 | A to Y falling | 158 | 213 | 123 |
| hv_buf_x4 | A to Y rising | 215 | 292 | 171 |
| hv_buf_x4 | A to Y falling | 252 | 336 | 205 |
| hv_nand2_x1 | A to Y rising | 227 | 299 | 185 |
| hv_nand2_x1 | A to Y falling | 148 | 223 | 107 |
| hv_nand4_x1 | A to Y rising | 255 | 344 | 204 |
| hv_nand4_x1 | B to Y falling | 237 | 383 | 165 |
| hv_nor2_x1 | B to Y rising | 276 | 385 | 217 |
| hv_nor2_x1 | A to Y falling | 177 | 236 | 139 |
| hvs_addcell | CI to CO rising | 343 | 514 | 244 |
| hvs_addcell | CI to CO falling | 363 | 507 | 287 |
| hvs_addcell | CI to S rising | 453 | 650 | 348 |
| hvs_addcell | A to S rising | 861 | 1294 | 625 |
| hvs_addcell | VI to VO rising | 270 | 411 | 193 |
| hvs_addcell | START to VO falling | 319 | 437 | 256 |

A rising CI reaches CO of hvs_addcell in 343 ps at tt, close to the 299 ps from C1I to C1O of hvd_carry, because the static carry passes only two gates per bit (u, then CO). A to S passes six and is the slowest arc of the library. The arcs into S from A, B and CI and into VO from A and B are non_unate, each table the slower of the two input edges at each point. The first characterisation held the inputs outside an output's function low, and signoff's arcs check then found A to VO and B to VO rising at ss 5.2 % and 5.7 % faster in Liberty than its slowest side state, which has CI high (Characterisation). With every input in the side states the cell's 153 arcs items pass.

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
| hv_inv_x1 | 11.29 | 0.554 | 66.6 | 1.98 | |
| hv_buf_x4 | 33.87 | 2.75 | 331 | 9.90 | |
| hv_nand2_x1 | 16.93 | 0.693 | 85.8 | 2.63 | |
| hv_nand4_x1 | 28.22 | 1.15 | 155 | 5.25 | |
| hv_nor2_x1 | 16.93 | 0.588 | 105 | 1.73 | |
| hvs_addcell | 141.12 | 6.60 | 900 | 19.6 | |

Leakage is the mean of three states (two for hv_inv_x1 and hv_buf_x4), from lib/ as committed in 9729224, where the earlier cells' leakage is that of 1080458, and for the static cells from lib/ of this landing. The last column is the Liberty of 44fce1f, characterised with `rshunt=1e12`, whose figures were the shunt's current. The ss corner runs at 125 C, where the devices leak a hundred times more than at 25 C. The hand check of hvd_cvalid with both inputs low gives 1.19 pW from the off currents of MN0, MN1 and MPOUT, and the Liberty 1.19 pW (Characterisation, section Cross-check). signoff's figures for wiring were 0.27 fF for hv_tap, 0.16 fF for hv_fill, 3.36 fF for hvd_pch, 14.31 fF for hvd_carry, 13.47 fF for hvd_sum, 4.19 fF for hvd_celem_a, 2.81 fF for hvd_cvalid, 4.49 fF for hvd_and4_domino and 18.72 fF for hvd_and8_nora. Each output pin's max_capacitance is 200 fF and the library's default_max_transition 1.5 ns, the edges of the tables.

## Our cells beside the kit's

doc/kit_comparison.md sets each static cell beside the kit's nearest cell, ours from the tt Liberty at 3.3 V and the kit's from its typical 1.2 V Liberty. `make compare` writes it from the Liberty and LEF that the same make run built, and names their sha256. The CI run of 4cf5af8 wrote it equal to the committed document, which the rebuilt check holds. In the committed tables ours take 2.07 to 2.59 times the kit's area and 1.57 to 2.29 times its delay at a fanout of four, with 1.6 to 2.3 times its input capacitance and 10 to 14 times its internal energy per transition, which the supply alone raises 7.6 times (3.3 squared over 1.2 squared). They leak about a hundredth as much. The kit has no full adder, so hvs_addcell stands alone.

One ratio, the fanout-of-four delay of hv_inv_x1 over sg13g2_inv_1 (2.29), was worked by hand from the two Liberty files at the slew that the script settled on. Each delay is the bilinear interpolation between the four table entries around the point, with weights u along the slew index and v along the load index.

| figure | hv_inv_x1 | sg13g2_inv_1 |
|---|---|---|
| capacitance of A | 5.799 fF | 2.867 fF |
| load, four times that | 23.20 fF | 11.47 fF |
| settled input slew | 0.1348 ns | 0.0534 ns |
| table cell, slews | 0.1 to 0.25 ns, u = 0.232 | 0.0186 to 0.0966 ns, u = 0.446 |
| table cell, loads | 8 to 25 fF, v = 0.894 | 1 to 23.4 fF, v = 0.467 |
| cell_rise corners | 83.9, 124.2, 153.0, 207.1 ps | 20.6, 39.8, 84.9, 127.4 ps |
| cell_rise | 0.081 x 83.9 + 0.025 x 124.2 + 0.687 x 153.0 + 0.207 x 207.1 = 157.9 ps | 0.295 x 20.6 + 0.238 x 39.8 + 0.259 x 84.9 + 0.209 x 127.4 = 64.1 ps |
| cell_fall corners | 65.0, 80.5, 121.5, 157.7 ps | 19.9, 39.7, 72.1, 117.9 ps |
| cell_fall | 123.4 ps | 58.6 ps |
| delay, mean of rise and fall | 140.7 ps | 61.3 ps |

The corners are listed as (low slew, low load), (high slew, low load), (low slew, high load), (high slew, high load). The ratio by hand is 140.7 / 61.3 = 2.29, as in the document. At the settled slews the tables' own rise_transition and fall_transition average back to the same slew, which is how the slew was found.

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

.ci/run on clean clones with an empty HOME and shared/ beside them: 4cf5af8, 59c678d, 2517a4d and 94281d8 on all eight cores of the machine, and 723db73 restricted with taskset to two of them, each with nothing else running. 4cf5af8 builds and judges the fifteen drawn cells, the others the nine of the earlier library. 723db73 differs from 59c678d in documents and in the CPU seconds that .ci/run now prints after each step, and 2517a4d and 94281d8 from 723db73 in documents, a study script and a Makefile comment, so all four build and judge the same library. Each make target prints its start time, so the steps of make are read from the log. The earlier columns are kept for comparison.

| step | 4cf5af8, eight cores (s) | 59c678d, eight cores (s) | 2517a4d, eight cores (s) | 94281d8, eight cores (s) | 723db73, two cores (s) | 3ba5a59, eight cores (s) | e527edc, two cores (s) |
|---|---|---|---|---|---|---|---|
| test (`make test`, with its install) | 34 | 43 | 36 | 49 | 38 | 34 | 33 |
| make: install | 3 | 3 | 2 | 4 | 2 | 3 (pip step of .ci/run) | 3 (pip step of .ci/run) |
| make: GDS, LEF and diffusion check | 2 | 5 | 2 | 2 | 2 | 2 | 2 |
| make: characterisation | 895 | 345 | 398 | 474 | 1,397 | 324 | 1,542 |
| make: Verilog, kit comparison and bench decks | 2 | 1 | 1 | 2 | 1 | 1 | 1 |
| make: flow of hv_demo, tap check and bench | 132 | 89 | 111 | 131 | 114 | 82 | 130 |
| make: `signoff run` | 728 | 477 | 577 | 647 | 1,566 | 462 | 2,563 |
| make, whole | 1,762 | 917 | 1,091 | 1,260 | 3,082 | 871 | 4,238 |
| cost table | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| whole of .ci/run | 1,797 | 961 | 1,127 | 1,309 | 3,121 | 909 | 4,275 |
| CPU of the whole run, user and system | 11,187 | 5,648 | 6,600 | 7,377 | 5,819 | | |

Two cores took 52.0 minutes for the nine drawn cells, within the 60 minutes, where e527edc took 71.3 and a384687 64. The difference is the share bench: its pieces hold 1,085 pairs of hvd_and8_nora from classes instead of the stated list, and no run of it holds a core for 950 CPU s. The two-core run printed 48 CPU s for `make test` and 5,770 for make. Its characterisation kept 1.95 cores busy and `signoff run` about 1.8 to 1.9, on the check CPU of the table below.

The run of 4cf5af8, with the six static cells, took 30.0 minutes on eight cores, 14.0 more than 59c678d. Characterisation took 550 s more (6,825 CPU s against 2,597, of which hvs_addcell took 4,024), `signoff run` 251 s more, with abutment at 205 s for 465 junctions, and the flow 43 s more for the larger hv_demo. No two-core run was made of this library.

On eight cores the run of 59c678d took 16.0 minutes. Characterisation kept 7.5 cores busy, and `signoff run` about 6.2. The spec check took 305 s of the step's 477, and 283 s alone. The runs of 2517a4d and 94281d8, with the same library and nothing else running, took 18.8 and 21.8 minutes. Their characterisers took 3,027 and 3,415 CPU s, 17 and 31 % more than that of 59c678d, their share runs 655 to 698 and 733 to 777 CPU s per corner, and their spec checks 372 s and 418 s. The same work took a third more CPU within three hours on this machine, and the projection below is scaled by each run.

## CI cost

The cost tables of both runs, as `python3 -m heavyoxide.cost` printed them at the end of CI. The characteriser's figures are the CPU seconds of its ngspice processes, user and system, summed over the three corners.

| cell | 4cf5af8, eight cores: CPU s | 59c678d, eight cores: CPU s | 723db73, two cores: CPU s |
|---|---|---|---|
| hvd_pch | 71.1 | 75.4 | 79.3 |
| hvd_carry | 812.2 | 914.1 | 967.7 |
| hvd_sum | 619.5 | 616.3 | 623.4 |
| hvd_and4_domino | 131.9 | 125.0 | 128.2 |
| hvd_and8_nora | 923.0 | 811.1 | 851.1 |
| hvd_cvalid | 31.1 | 22.2 | 29.8 |
| hvd_celem_a | 42.6 | 33.2 | 43.4 |
| hv_inv_x1 | 6.5 | | |
| hv_buf_x4 | 29.3 | | |
| hv_nand2_x1 | 22.0 | | |
| hv_nand4_x1 | 88.9 | | |
| hv_nor2_x1 | 21.9 | | |
| hvs_addcell | 4,024.3 | | |
| all | 6,824.6 | 2,597.4 | 2,723.1 |

hvs_addcell takes 59 % of the characteriser in 4cf5af8, almost all in its delay tables (3,745 CPU s). Its 208 arcs hold every state of the four other inputs (Characterisation), and each is probed at five points before the slowest states get their tables. A first pass with the inputs outside each output's function held low took 2,174 CPU s in a run before the commit, and failed signoff's arcs check by 5.2 and 5.7 % (section Liberty against signoff's ngspice runs). The five gates together take 169 CPU s. Of the 2,723 CPU s on two cores of 723db73, delay tables took 1,232, constraint searches 1,086, capacitance 397 and leakage 8. The same characteriser took 2,992 CPU s in the two-core run of e527edc, so these figures move by several % from run to run.

The keeper and share runs, each the whole run of a bench at one corner: the CPU of its ngspice processes, summed over their threads, and its wall time. The bench command runs half the cores' worth of pieces at a time, one on two cores.

| run | eight cores: CPU s | eight cores: wall s | two cores: CPU s | two cores: wall s |
|---|---|---|---|---|
| keeper tt | 47.5 | 58.3 | 58.7 | 59.0 |
| keeper ss | 50.3 | 57.5 | 71.0 | 71.5 |
| keeper ff | 42.0 | 42.7 | 50.0 | 50.1 |
| share tt | 566.4 | 266.1 | 603.1 | 604.4 |
| share ss | 580.3 | 251.0 | 603.9 | 605.1 |
| share ff | 607.9 | 269.9 | 574.6 | 575.7 |

The costliest piece at ss took 62.7 CPU s on eight cores (share_hvd_and8_nora_7) and 67.7 on two (share_hvd_and8_nora_3), against the plan's cap of 300. The share pieces cost 1.1 to 1.5 ms per device and simulated ns of process CPU, the keeper pieces about 0.03 ms, as nothing moves for most of their 1 ms.

signoff's figure for a check is the wall time it took beside the others. To give each check's CPU, every check was run again alone with `signoff run --only CHECK` on the build of the eight-core run, on all eight cores, under bash's `time`. The faults check alone first runs the clean spec, logic and lvs checks that its entries fail, so its own figure is its run less those three.

| signoff check | in CI, eight cores: s | in CI, two cores: s | alone, eight cores: s | alone, eight cores: CPU s |
|---|---|---|---|---|
| spec | 305 | 1,338 | 283 | 2,078 |
| faults | 171 | 226 | 795 with the clean checks | about 303 of its own |
| logic | 180 | 1,012 | 75 | 236 |
| arcs | 190 | 1,095 | 31 | 187 |
| abutment | 119 | 145 | 27 | 51 |
| drc | 15 | 131 | 17 | 37 |
| routed | 15 | 199 | 12 | 27 |
| lvs | 2 | 9 | 3 | 9 |
| pex | 2 | 9 | 2 | 8 |
| liberty | 2 | 7 | 3 | 4 |
| rebuilt | 3 | 3 | 1 | 2 |
| lef | 1 | 1 | 1 | 2 |
| original | 1 | 0 | 1 | 2 |

The checks of `signoff run` take about 2,950 CPU s in all, of which spec takes 70 %: the share bench 1,750 to 1,780 CPU s over three corners and the keeper bench 140 to 180. Its logic deck of hvd_and8_nora at ss, run again alone on one core, took 58.1 CPU s for 29 devices over 1,990 ns, 1.01 ms per device and ns, which the projection below takes for the logic of the blocks.

## Keeper and share runs

Each keeper and share run at each corner, before and after the cut into pieces. Before is a384687, with one deck per bench, and after is 8e22d8d. Both columns of the first table come from `signoff sim` of each bench at each corner, with the six runs of a side at once on eight cores and nothing else running. Their CPU is the user and system time of the whole run, signoff and the bench command included, summed over threads, and it includes about 80 s of signoff's own work on the 20,147 lines of each share deck before. Every ngspice process of both sides ran one thread.

| run | before: CPU s | before: wall s | after: CPU s | after: wall s | after: largest piece, CPU s |
|---|---|---|---|---|---|
| keeper tt | 56.3 | 56.5 | 52.8 | 66.7 | 28.7 (hvd_and8_nora) |
| keeper ss | 59.7 | 60.0 | 57.9 | 78.4 | 34.8 (hvd_and8_nora) |
| keeper ff | 60.5 | 60.7 | 49.4 | 64.3 | 27.4 (hvd_and8_nora) |
| share tt | 796.4 | 796.6 | 596.3 | 257.9 | 60.1 (hvd_and8_nora_7) |
| share ss | 758.1 | 759.3 | 599.9 | 254.0 | 59.1 (hvd_and8_nora_5) |
| share ff | 814.3 | 814.7 | 632.0 | 266.9 | 66.6 (hvd_and8_nora_7) |

In the CI run of 8e22d8d the cost step printed every piece. The whole rows give the CPU of the ngspice processes, summed over their threads, and the wall time of each bench run, beside the rest of the spec check and the faults check:

| run | CPU s | wall s | largest piece, CPU s |
|---|---|---|---|
| keeper tt | 43.5 | 52.2 | 27.1 |
| keeper ss | 52.9 | 71.8 | 34.1 |
| keeper ff | 45.9 | 56.1 | 25.8 |
| share tt | 547.3 | 279.9 | 56.4 |
| share ss | 532.3 | 261.4 | 55.5 |
| share ff | 569.5 | 273.9 | 65.8 |

The costliest piece at ss took 55.5 CPU s, against the plan's cap of 300. In the run of 3ba5a59 the share runs took 510 to 548 CPU s in 250 to 267 s, and the costliest piece at ss 51.5 CPU s. The wall time of a piece was 1.2 to 2.6 times its CPU, because each of the six runs ran four pieces at a time on the eight cores.

The cost table's analysis figure is ngspice's "Total analysis time", and this ngspice takes it from a wall clock. study/analysis_timer.py runs the share piece of hvd_sum at ss twice on one core at once and once alone on another. The two that shared a core took 19.8 CPU s each in 39.7 s and reported 33.6 s of analysis, the one alone 20.5 CPU s in 20.5 s and 16.5 s of analysis. The cost table headed that column "analysis CPU s" until this landing. In the two-core run of e527edc three share decks shared two cores, so its bench figures below (517.5 to 621.3 s) are wall times of the analysis and overstate its CPU. The cost table now heads the column as a wall clock, and takes the cost per device and ns from the process CPU.

## Changes tried

Each candidate of the work order was measured before it was kept. CPU seconds vary by several % from run to run on this machine: the characteriser's constraint searches, run twice unchanged, differed by 8 %.

| change | how it was measured | CPU | figures | kept |
|---|---|---|---|---|
| share deck: cycles of 8 ns with EVAL high for 3 ns, instead of 10 ns and 5 ns; the operands still move 3 ns before EVAL | the deck of 588c86d and the new one, each at three corners, side by side on the netlists extracted at 588c86d | 2,984 to 2,824 CPU s over three corners (-5.4 %) | the judged figures, keeper ratios and slowdowns kept every printed digit; no instance's glitch moved by more than 0.105 points of VDD | yes |
| share deck: cycles of 6 ns with the operands 1.5 ns before EVAL | 330 instances (100 pairs of hvd_and8_nora and every pair of hvd_carry) at tt and ss | -17 % | worst glitch at ss 9.16 to 10.09 % of VDD, past the limit | no; it found the case of row 51 of the design review |
| set-up steps of the delay tables that wait 40 ns per pF only where the event moves the loaded output | the characteriser at 588c86d with and without it, seven cells at three corners | delay tables 1,304 to 1,323 CPU s; hvd_and8_nora's 667 to 700 s; the unchanged constraint searches 1,050 to 1,138 s beside more load | delays up to 0.43 % and energies up to 1.2 % | no: no saving beyond the run-to-run spread; the waits are quiet time steps, and the edges cost the time |
| constraint searches bracketed from the middle point of each table, doubling the step from its value and halving back | replay of the 56 tables of lib/ (study/constraint_replay.py), whose results follow from the searches' own assumption that every larger offset works | table searches 4,824 to 2,970 transients but 536 to 993 decks; at 0.126 s per transient and 0.16 s per ngspice start, from the searches of the run of 9729224, about 160 of 1,050 CPU s | none, where the verdicts are monotonic | no: 80 s on two cores, and a search that meets a non-monotonic verdict would move |
| fewer ngspice processes per cell and corner | an ngspice start with the hv models and a cell: 0.16 s, 1,574 decks per run | at most 250 CPU s, most of it in the searches, whose decks must run one after another | none | no |
| the share deck's measures taken by the post step from written waveforms instead of by ngspice | the deck of e527edc at tt with and without its measures, on one core each | 176 of 888 CPU s at tt are measures, about 530 s over three corners | none if the post step reads the same time points | not built in this work order: the post step would read about 5,000 written vectors per run |
| share vectors by a stated rule | the domino cells' full lists are 482 of the deck's 1,541 instances, hvd_and8_nora's stated list with its keeper copies 1,027 | a rule could cut at most the 482 | | no: hvd_and8_nora's stated list already misses its worst pair at tt, and its full list takes about 12 CPU hours per corner, so no shorter rule can be shown at ss and ff |

## CI budget

The whole library of the revised plan (architecture, Budgets, CI) against the runs of this work order: 15 leaf cells, tile8_dyn and tile8_static with their benches, adder32_dyn and the adder32 bench with the macro table's segments, both C0 fault entries, the kit's KLayout LVS deck on every leaf cell and tile8_dyn, and the klayout-pex vectors at tt and ss. adder32_static is not built. The macro's and the tiles' energy segments run at tt only, with the operand rails driven through buffers there, and from sources at ss and ff. Every bench run stays under 300 CPU s at ss, and each piece after the first of a bench repeats the start and one warm-up cycle (shared design review, finding 23). study/ci_projection.py holds the figures and prints the table and the times below.

Measured figures used throughout:

- The steps of the runs above: serial steps 142 s on eight cores (59c678d) and 158 s on two, characterisation 345 s and 1,397 s for 2,597 and 2,723 CPU s, `signoff run` 477 s and 1,566 s for about 2,950 CPU s of checks. Each step's wall time is taken to grow with its CPU, at the rate that the run measured, and `signoff run` to last at least its longest single run. The slower eight-core runs, of 2517a4d and 94281d8, took 153 s and 189 s of serial steps, 398 s and 474 s of characterisation for 3,027 and 3,415 CPU s, and 577 s and 647 s of `signoff run`; scaled by either, every CPU figure of the table is raised by its characteriser's 17 or 31 %.
- 1.1 ms per device and simulated ns for a bench, just above the 8 and 32-bit stand-ins of the tile and macro (0.85 to 1.09 ms, Keeper and charge-sharing benches, section Tile and macro benches). The share pieces of the runs above cost 1.1 to 1.5 ms.
- 1.01 ms per device and ns for signoff's logic check: its deck of hvd_and8_nora at ss, run again alone (section CI cost).
- 4.8 ms per device for reading a deck and its operating point: 176 CPU s for the 36,393 devices of the share deck of e527edc at tt, with the transient replaced by `op`.
- Cycles, as before, from the completion times of the stand-ins plus a return path read from Liberty at 25 fF: a tile cycle of 3.6, 5.3 and 2.5 ns with random operands and 4.7, 7.0 and 3.3 ns with the carry through all bits at tt, ss and ff, a macro cycle of 4.7, 6.9 and 3.3 ns and 9.9, 14.9 and 7.0 ns.
- Devices of what is not built yet, assumed: tile8_dyn 375, tile8_static 390, adder32_dyn 1,510, a bench-side tile controller 20, a rail driver 4 (34 rails on a tile, 130 on the macro), the six static cells as at e527edc (hvs_addcell 44).

Each row's minutes on eight cores are its CPU at the rate of the step it joins. The rows that start with "if" are left out of the plan's total.

| item | measured figure it scales | by | CPU s | longest run, CPU s | eight cores, min |
|---|---|---|---|---|---|
| characterisation of the six static cells | hvd_cvalid: 2.1 CPU s per arc group and corner, 0.5 s per input pin and corner, at e527edc | 50 arc groups and 15 pins per corner, each scaled by its cell's devices over hvd_cvalid's 6, as projected at e527edc | 1,581 |  | 3.5 |
| logic, liberty and arcs of the six static cells | 427 CPU s for the seven characterised cells, 415 arcs items | 470 arcs items | 483 |  | 1.3 |
| drc, lvs, pex, lef, original and rebuilt of the six static cells | 60 CPU s for the nine drawn cells | six cells | 40 |  | 0.1 |
| abutment of 15 row cells | 51.1 CPU s for the nine drawn cells, 171 junctions | junctions grow as the square of the cells: 15 squared over 9 squared, less the nine | 91 |  | 0.2 |
| drc, lvs, pex and lef of the three blocks | routed check of hv_demo (drc and lvs): 27.3 CPU s for 210 devices | 2,275 devices, twice for pex and lef | 592 |  | 1.6 |
| logic of tile8_dyn at three corners | logic deck of hvd_and8_nora: 1.01 ms per device and ns | 72 steps of the carry-through cycle (6 ns at least), 375 devices | 518 | 191 | 1.4 |
| logic of tile8_static at three corners | logic deck of hvd_and8_nora: 1.01 ms per device and ns | 72 steps of the carry-through cycle (6 ns at least), 390 devices | 539 | 199 | 1.5 |
| logic of adder32_dyn at three corners | logic deck of hvd_and8_nora: 1.01 ms per device and ns | 40 steps of the carry-through cycle (6 ns at least), 1,510 devices | 1,940 | 909 | 5.2 |
| if signoff draws 555 steps for tile8_dyn | the same | 483 more steps | 3,476 | 1,471 | 9.4 |
| if signoff draws 555 steps for tile8_static | the same | 483 more steps | 3,615 | 1,530 | 9.8 |
| if signoff draws 555 steps for adder32_dyn | the same | 515 more steps | 24,977 | 12,612 | 67.4 |
| if tile8_static's block Liberty joins the corners' libraries: arcs at three corners | 1.01 ms per device and ns, 4.8 ms per device and transient | 20 arcs, one 30 ns transient each | 821 | 14 | 2.2 |
| if adder32_dyn's block Liberty joins the corners' libraries: arcs at three corners | 1.01 ms per device and ns, 4.8 ms per device and transient | 68 arcs, one 30 ns transient each | 10,812 | 53 | 29.2 |
| tile8 bench at three corners, energy segments at tt | 1.1 ms per device and ns, 4.8 ms per device and deck | 531 devices at tt, 395 at ss and ff; 64 random, 8 directed cycles, 20 ns of start; 16 constant and 16 idle at tt | 497 | 182 | 1.3 |
| tile8_static bench at three corners, energy segments at tt | 1.1 ms per device and ns, 4.8 ms per device and deck | 546 devices at tt, 410 at ss and ff; the same cycles and the stale-VO pair; 16 constant and 16 idle at tt | 521 | 192 | 1.4 |
| adder32 bench at three corners with the macro table's segments | the same | 2,030 devices at tt, 1,510 at ss and ff; 32 random, 8 directed, 8 withdrawn cycles (two each), 20 ns of start; 16 constant and 16 idle at tt | 2,621 | 236 | 7.1 |
| C0 fault entries, two | 1.1 ms per device and ns; make views 5 s | 395 devices, 35 ns per corner up to the first time-out | 101 |  | 0.3 |
| kit's KLayout LVS deck on 15 leaf cells and tile8_dyn | run_lvs.py: 6.4 and 7.1 CPU s on hvd_carry and hvd_and8_nora | 7 s per leaf cell, 20 s for tile8_dyn | 125 |  | 3.6 for both, as a step |
| klayout-pex vectors on tile8_dyn at tt and ss | 1.1 ms per device and ns; the extraction not measured | 395 devices, 64 random cycles and 20 ns of start; 60 s for the extraction | 325 | 156 | 3.6 for both, as a step |

| case | CPU s | eight cores, by 59c678d | by 2517a4d | by 94281d8 | two cores |
|---|---|---|---|---|---|
| the plan | 15,517 | 2,766 s, 46.1 minutes | 3,268 s, 54.5 minutes | 3,717 s, 62.0 minutes | 8,499 s, 141.7 minutes |
| the plan, with the project's KLayout checks run beside signoff's instead of as a step before it | 15,517 | 2,623 s, 43.7 minutes | 3,104 s, 51.7 minutes | 3,532 s, 58.9 minutes | 8,483 s, 141.4 minutes |
| the plan at 1.5 ms per device and ns for every bench and logic run | 18,676 | 3,319 s, 55.3 minutes | 3,934 s, 65.6 minutes | 4,464 s, 74.4 minutes | 10,175 s, 169.6 minutes |
| the plan, if signoff draws 555 steps for each block's logic | 47,584 | 13,615 s, 226.9 minutes | 15,835 s, 263.9 minutes | 17,910 s, 298.5 minutes | 25,544 s, 425.7 minutes |
| the plan, if the block Liberty of adder32_dyn and tile8_static joins the corners' libraries | 27,151 | 4,650 s, 77.5 minutes | 5,546 s, 92.4 minutes | 6,272 s, 104.5 minutes | 14,683 s, 244.7 minutes |

Eight cores: the plan comes to 46.1, 54.5 and 62.0 minutes scaled by the runs of 59c678d, 2517a4d and 94281d8, 1.1 to 17.0 minutes past the target of 45, and 2.0 past the 60 minutes of the specification on the slowest. The spread of this machine between runs of the same library, up to 31 % in CPU, is larger than the room that the target leaves, so the target is not met on the slower runs whatever the plan's items cost. Of the items, the one that overruns on the faster run is the project's KLayout step: the extraction and the ss run of the klayout-pex vectors, one after the other before `signoff run`, take 3.6 minutes of wall time for 450 CPU s. Run beside signoff's checks, the plan comes to 43.7, 51.7 and 58.9 minutes. The largest items are the adder32 bench (7.1 minutes), the logic of adder32_dyn (5.2) and the characterisation of the six static cells (3.5). The plan's own figure was about 14,500 CPU s and 40 minutes. It left out the logic of the blocks, which the work orders of the tiles and the macro ask for at tt and ss and signoff runs at every corner: 3,000 CPU s with the project's own vectors. The logic run of adder32_dyn at ss is one ngspice process of about 900 CPU s, three times the plan's cap on a bench run, which signoff does not split; it is shorter than the rest of `signoff run` on eight cores.

Two more risks are larger than the margin. The figures rest on 1.1 ms per device and ns; at the 1.5 ms of the dearest share pieces, the plan takes 55.3 minutes by 59c678d, 10.3 past the target, of which the adder32 bench takes 10.1, 65.6 by 2517a4d and 74.4 by 94281d8. The time step of the tile and macro benches is not set yet (shared design review, finding 21), and a smaller step costs more. And two of signoff's checks on the blocks are not measured, because no block exists yet: how many steps its logic check draws for a block of 36 or 130 inputs (555 for hvd_and8_nora, 16 inputs, which for the blocks would take 227 minutes on eight cores), and what its arcs check simulates for a block Liberty (at one 30 ns transient per arc, 77.5 minutes if the block Liberty joins the corners' libraries). The tile and macro work orders must give the blocks the project's own logic vectors, and the macro-table work order must decide whether the block Liberty joins the corners' libraries, with the cost measured on tile8_dyn first.

Measured since, in the CI run of 4cf5af8: the six static cells took 4,193 CPU s of characterisation against the 1,581 projected above, because hvs_addcell holds 38 devices rather than 44 but 208 arcs, each with every state of its other inputs, where the projection scaled hvd_cvalid's arc groups. The earlier seven cells took 2,632 CPU s in that run, 1.3 % more than in 59c678d, so the run was at about that run's speed. With the measured figure in place of the projected one (study/ci_projection.py with STATIC_CHAR_THEN at 4,193, not committed), the plan comes to 18,129 CPU s and 51.9 minutes on eight cores by 59c678d, 61.1 by 2517a4d and 69.9 by 94281d8, and 164.0 minutes on two cores. The table above keeps the projection as it was made. Probing each state of hvs_addcell at the middle of the table first, and at five points only where it comes within a few % of the slowest, would save most of its probes; it was not tried, since it would choose the side states of every cell afresh.

Two cores: the plan takes 141.7 minutes, past the specification's 60 and past the 120 at which the CI runner stops a run, as the plan expects (shared design review, finding 20). The nine drawn cells alone took 52.0 minutes. The two-core time is a listed miss on signoff/pending as heavyoxide:budget:ci, with both measured times and this projection.

# Results

These are the results of two CI runs of commit 1080458 on clean clones with an empty HOME, started together on one eight-core machine: one restricted to two cores with taskset, the other to the six others. The two-core run gives the step times. The six-core run gives the figures, which the two-core run matched where both were read. No simulation of these runs sets `rshunt` (Characterisation), so every leakage figure below is that of the devices. The figures of the cells and the routed block are the same as in the runs of 7295be8, apart from the Liberty (section What the repair moved) and the keeper fault's figure.

## Sign-off

The verdict line of `signoff run signoff/hvlib.toml` was:

    SIGNOFF OPEN hvlib (not signed off): 2 passed; open: drc, abutment, lvs, pex, lef, original, routed, logic, liberty, arcs, spec, faults; not applicable: goals

lock and rebuilt passed. Every other check is open only for what is not built yet, each with its row in signoff/pending. routed passed for every drawn row cell and is open for the seven row cells not drawn yet. spec passed keeper_hold and charge_share. faults caught five of its six entries and is open for keeper_contact_hold, a listed miss whose runs give no value (Keeper and charge-sharing benches, section Faults).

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

Each logic step is judged against both the Verilog model and Liberty's function. Abutment passed on 136 side-by-side junctions in 16 rows of 5.88 um, with the eight drawn cells meeting themselves and each other in every flip. rebuilt held 22 committed views equal to the rebuilt ones, among them the three Liberty files, the eight Verilog models and the two bench decks.

## Routed block

hv_demo, placed and routed by OpenROAD-flow-scripts on the hvSite platform (Routed block). signoff's routed check found every drawn row cell in the block as now drawn, no violation in the kit's KLayout deck, and 181 devices matching in lvs.

| figure | value | hand check |
|---|---|---|
| die | 58.56 by 70.56 um, 4,132 um2 | |
| core | 38.40 by 47.04 um, 1,806.3 um2, 8 rows of 80 sites | 80 x 0.48 by 8 x 5.88 |
| logic cells | 16 instances, 920.1 um2 | 4 x 90.32 + 4 x 84.67 + 3 x 28.22 + 4 x 22.58 + 45.16 = 920.1 |
| taps | 23 hv_tap, 259.7 um2 | 23 x 11.29 |
| fill | 222 hv_fill, 626.6 um2 | 222 x 2.82; cells, taps and fill together give the core's 1,806.3 |
| utilisation | 50.9 % logic, 65.3 % with taps | |
| devices in lvs | 181 | 4 x 18 + 4 x 14 + 2 x 6 + 8 + 4 x 6 + 9 |
| widest row between two taps | 34.56 um of 37.92 um | 38.40 - 2 x 1.92, in the rows with end taps only |
| bench on the routed netlist | 1,540 cases, 0 errors | |
| flow wall time | 63 s on two cores, 63 s on six | |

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

The arcs check simulated 316 items of the six characterised cells at three corners. All passed. The largest differences in delay from signoff's own runs were these.

| item | Liberty | signoff's ngspice | difference |
|---|---|---|---|
| hvd_and4_domino ss, EVAL to Y falling, 100 ps, 200 fF | 1066 ps | 1110 ps | 4.0 % |
| hvd_carry ss, EVAL to C1O falling, 30 ps, 200 fF | 2025 ps | 1921 to 2105 ps over the side states | 3.8 % below the slowest |
| hvd_pch ss, EVAL to Y falling, 30 ps, 200 fF | 902.1 ps | 937 ps | 3.7 % |
| hvd_carry tt, EVAL to C0O falling, 600 ps, 2 fF | 566.9 ps | 459.7 to 558.2 ps | 1.6 % above the slowest |

The three precharge delays at ss and 200 fF are the ones closest to the 5 % limit. Our own transients of the hvd_pch point give 902.2 ps at a maximum step of 50 ps and 901.9 ps at 5 ps with a tenth of the relative tolerance, so the characteriser's figure is settled. signoff's deck of that point uses a maximum step of 650 ps. Capacitance, leakage of each state and energy lie within signoff's factor of 1.35. signoff's leakage of every state agreed with the Liberty to four digits, at its configured gmin and at 1e-15. Its capacitance is charge over swing from the operating point, which is the start of the nominal figures. The capacitance ranges, whose upper end is the discharged stack, are not simulated by signoff, and a hand-written deck stands in (Characterisation, section Cross-check). The setup and hold of the dynamic cells are not simulated by signoff (Characterisation, section Setup and hold).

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

Leakage is the mean of three states, from lib/ as committed in 1080458. The last column is the Liberty of 44fce1f, characterised with `rshunt=1e12`, whose figures were the shunt's current. The ss corner runs at 125 C, where the devices leak a hundred times more than at 25 C. The hand check of hvd_cvalid with both inputs low gives 1.19 pW from the off currents of MN0, MN1 and MPOUT, and the Liberty 1.19 pW (Characterisation, section Cross-check). signoff's figures for wiring were 0.27 fF for hv_tap, 0.16 fF for hv_fill, 3.36 fF for hvd_pch, 14.31 fF for hvd_carry, 13.47 fF for hvd_sum, 4.19 fF for hvd_celem_a, 2.81 fF for hvd_cvalid and 4.49 fF for hvd_and4_domino. Each output pin's max_capacitance is 200 fF and the library's default_max_transition 1.5 ns, the edges of the tables.

## What the repair moved

Removing the shunt changed the Liberty beyond its leakage, because a stack node that no device reaches now starts where the devices' leakage holds it instead of at 0 V. These are the largest changes of lib/ against 44fce1f, over every table point.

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

Both columns are runs of 1080458, started together on the same machine. The runs of 7295be8, before the repair, took 1,988 s on two cores, with 881 s of characterisation.

| step | 2 cores (s) | 6 cores (s) |
|---|---|---|
| install (pip) | 3 | 3 |
| test (`make test`) | 14 | 14 |
| make: characterisation | 1037 | 350 |
| make: flow of hv_demo (the flow's own figure), tap check and bench | 63 | 63 |
| make: cell build, diffusion check, specify blocks, bench decks and `signoff run` | 1081 | 677 |
| make, whole | 2181 | 1090 |
| whole of .ci/run | 2198 | 1107 |

In the two-core run the characteriser ran 231 tasks with 12,965 transients, 2,059 s of ngspice in all: 1,189 s of constraint searches, 659 s of delay tables, 204 s of capacitance and 7 s of leakage. Capacitance is simulated from two starts since this landing, which doubled its transients and added 126 s of ngspice against the run of 7295be8. Within `signoff run` on two cores the longest checks were spec (931 s), arcs (564 s), logic (526 s), faults (145 s) and abutment (122 s), which run side by side. spec is the two bench decks at three corners, and the share deck, 514 instances, dominates it (Keeper and charge-sharing benches, section Cost). The characteriser is not rerun inside the faults check, whose copies build with `make views` and read the committed Liberty. The study decks are not run in CI.

Two cores now take 36.6 minutes for the eight drawn cells, of the 60 minutes that CI may take for the whole library.

# Results

This landing cuts the keeper and share benches into pieces that run side by side and builds the share list of hvd_and8_nora from classes (Keeper and charge-sharing benches). Its CI runs, of 8e22d8d and 3ba5a59 on clean clones with an empty HOME and all eight cores of the machine, give the sections Sign-off and Keeper and share runs and the first two columns of CI wall time. No cell, Liberty table or judged limit changed. The rest of this note is from the CI run of commit e527edc on a clean clone with an empty HOME, restricted with taskset to two cores of an eight-core machine, which gave the figures, the step times and the cost table of CI at that landing. No simulation sets `rshunt` (Characterisation). The Liberty files of e527edc are those of 9729224 to the last digit. The sections What the set-up step moved and What the repair moved are from the runs of 9729224 and 1080458 and are kept as a record. The cost of CI, the changes tried to cut it and the projection for the whole library are in the last three sections.

## Sign-off

The verdict line of `signoff run signoff/hvlib.toml` in the CI run of 3ba5a59, the last commit of this landing that changes code, on a clean clone with shared/ beside it, was:

    SIGNOFF OPEN hvlib (not signed off): 2 passed; open: drc, abutment, lvs, pex, lef, original, routed, logic, liberty, arcs, spec, faults; not applicable: goals

lock passed. The run of 8e22d8d, whose clone had no shared/ beside it, found lock not applicable and gave the same verdict and figures otherwise. 3ba5a59 differs from 8e22d8d in documents, tests, the cost table's analysis column and cost per device, and the code that judges and combines the pieces, which works as before. rebuilt passed, with 40 committed views equal to the rebuilt ones, among them the 18 bench pieces. Every other check is open only for what is not built yet, each with its row in signoff/pending. spec passed keeper_hold and charge_share at every corner. faults caught five of its six entries and is open for keeper_contact_hold, a listed miss whose runs give no value. In this run the piece of hvd_pch ran its transient alone under that fault, with Y under 0.005 % of VDD, but its probe of x named a net that the failed match had left unnamed (Keeper and charge-sharing benches, section Faults). The table below and the figures of the following sections are those of e527edc, which this landing does not change.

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
| flow, tap check and bench wall time | 130 s on two cores | |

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

The runs of 8e22d8d and 3ba5a59 on eight cores, and the earlier runs. Each make target prints its start time, so the steps of make are read from the log.

| step | 3ba5a59, eight cores (s) | 8e22d8d, eight cores (s) | e527edc, two cores (s) | 9729224, two cores (s) | f2d22e6, eight cores (s) | 58b909a, eight cores (s) |
|---|---|---|---|---|---|---|
| install (pip) | 3 | 2 | 3 | 4 | 3 | 3 |
| test (`make test`) | 34 | 40 | 33 | 60 | 34 | 32 |
| make: GDS, LEF and diffusion check | 2 | 2 | 2 | | 2 | 1 |
| make: characterisation | 324 | 370 | 1,542 | 1,614 | 427 | 386 |
| make: Verilog and bench decks | 1 | 1 | 1 | | 1 | 0 |
| make: flow of hv_demo, tap check and bench | 82 | 97 | 130 | about 124 | 110 | 97 |
| make: `signoff run` | 462 | 469 | 2,563 | about 2,842 | 1,428 | 1,667 |
| make, whole | 871 | 939 | 4,238 | 4,590 | 1,968 | 2,151 |
| cost table | 1 | 0 | 1 | | 0 | 0 |
| whole of .ci/run | 909 | 982 | 4,275 | 4,654 | 2,005 | 2,186 |

In the runs of 8e22d8d and 3ba5a59 the spec check took 292 s and 285 s, against 1,182 s and 1,351 s in the eight-core runs of f2d22e6 and 58b909a. The share bench's pieces share the cores, where each corner's deck had been one ngspice process of about 900 CPU s. signoff's longest checks are now spec (292 s), logic (225 s), arcs (188 s) and faults (174 s). The two-core time of this change was not measured. It is for the CI-budget work order that follows.

f2d22e6 and 58b909a differ from e527edc only in documents, study scripts and the cost table's bench column, and their runs on all eight cores of the machine were green with the same verdict. On eight cores the spec check took 1,182 s and 1,351 s and set the length of `signoff run`, because each corner's share deck is one ngspice process of about 900 CPU s. The two eight-core runs of the same code differ by 9 %.

Two cores took 71.3 minutes for the nine drawn cells, past the 60 minutes that CI may take. Nothing in this landing changes a cell or a Liberty table, so of the 6.3 minutes against 9729224 the share deck's shorter cycles account for about 1.3 (160 CPU s on two cores), and the rest is the spread of run times on this machine: the logic check took 508 s against 1,296 s with the same cells and Liberty. The overrun is on signoff/pending as heavyoxide:budget:ci, with the projection below.

## CI cost

From the same run, as `python3 -m heavyoxide.cost` printed it at the end of CI, with the bench table as the cost step prints it now, which heads its CPU column and gives the cost per device and ns to three digits. CI printed 0.000 for the keeper's. The characteriser's figures are the CPU seconds of each ngspice process, user and system. A bench run's figure is ngspice's own "Total analysis time", the CPU time of its operating point and transient, printed by `rusage time` at the end of each deck. It leaves out the measures that follow the transient and the reading of the deck. The share deck of e527edc at tt, run again on one core with and without its measures, took 888 and 712 CPU s in all against 605 and 603 s of analysis time, so its measures cost 176 s and the reading about 110 s, and a share run's whole CPU time is about 1.47 times its figure here. The devices are the transistors of the extracted cells, without their parasitic capacitors. signoff's figure for a check is the wall time that it took beside the others on the two cores: the checks' times add up to 4,741 s in a step of 2,563 s.

| cell | corner | delay tables | constraint searches | capacitance | leakage | total |
|---|---|---|---|---|---|---|
| hvd_pch | tt | 10.8 | 14.7 | 1.5 | 0.2 | 27.2 |
| hvd_carry | tt | 105.7 | 192.9 | 31.0 | 0.6 | 330.3 |
| hvd_sum | tt | 49.4 | 168.2 | 21.2 | 0.5 | 239.4 |
| hvd_and4_domino | tt | 30.0 | 0.0 | 12.6 | 0.4 | 42.9 |
| hvd_and8_nora | tt | 227.0 | 0.0 | 57.6 | 0.7 | 285.3 |
| hvd_cvalid | tt | 7.6 | 0.0 | 1.0 | 0.1 | 8.8 |
| hvd_celem_a | tt | 9.5 | 0.0 | 1.4 | 0.2 | 11.1 |
| hvd_pch | ss | 7.7 | 10.3 | 0.9 | 0.2 | 19.1 |
| hvd_carry | ss | 75.7 | 174.2 | 31.0 | 0.6 | 281.5 |
| hvd_sum | ss | 49.4 | 138.7 | 15.3 | 0.4 | 203.7 |
| hvd_and4_domino | ss | 28.0 | 0.0 | 12.1 | 0.2 | 40.3 |
| hvd_and8_nora | ss | 253.6 | 0.0 | 81.3 | 1.1 | 336.0 |
| hvd_cvalid | ss | 7.4 | 0.0 | 0.9 | 0.1 | 8.5 |
| hvd_celem_a | ss | 11.6 | 0.0 | 1.5 | 0.2 | 13.3 |
| hvd_pch | ff | 12.2 | 17.2 | 1.6 | 0.2 | 31.2 |
| hvd_carry | ff | 127.6 | 254.2 | 28.5 | 0.5 | 410.7 |
| hvd_sum | ff | 44.2 | 177.0 | 21.2 | 0.5 | 242.9 |
| hvd_and4_domino | ff | 39.8 | 0.0 | 15.3 | 0.4 | 55.5 |
| hvd_and8_nora | ff | 288.8 | 0.0 | 86.4 | 1.1 | 376.3 |
| hvd_cvalid | ff | 9.6 | 0.0 | 1.1 | 0.2 | 10.9 |
| hvd_celem_a | ff | 15.2 | 0.0 | 1.7 | 0.2 | 17.1 |
| all | | 1410.7 | 1147.5 | 425.2 | 8.8 | 2992.1 |

| bench | run | analysis CPU s | devices | simulated ns | ms per device per ns |
|---|---|---|---|---|---|
| keeper | ff_temp_125 | 80.8 | 1400 | 1.001e+06 | 5.77e-05 |
| keeper | ss_temp_125 | 65.5 | 1400 | 1.001e+06 | 4.67e-05 |
| keeper | tt_temp_125 | 73.7 | 1400 | 1.001e+06 | 5.26e-05 |
| share | ff | 621.3 | 36393 | 12 | 1.42 |
| share | ss | 517.5 | 36393 | 12 | 1.19 |
| share | tt | 543.9 | 36393 | 12 | 1.25 |

| signoff check | seconds |
|---|---|
| spec | 2285 |
| arcs | 1302 |
| logic | 508 |
| faults | 276 |
| abutment | 140 |
| routed | 110 |
| drc | 70 |
| lvs | 16 |
| pex | 16 |
| liberty | 14 |
| rebuilt | 2 |
| original | 1 |
| lef | 1 |
| lock | 0 |
| goals | 0 |

The characteriser spent 2,992 CPU s in 1,542 s on two workers. hvd_and8_nora's delay tables are the largest part (769 s), and the constraint searches of hvd_carry and hvd_sum the next (1,105 s). The same characterisation at 588c86d, with two workers beside six other runs, took 2,775 CPU s, so these figures move by several % from run to run. The keeper deck holds 1,400 devices for 1 ms and the share deck 36,393 for 12 ns. The share deck's cost per device and ns is in line with the tile and macro stand-ins (Keeper and charge-sharing benches, section Tile and macro benches), the keeper deck's is a thousand times lower because nothing moves for most of its 1 ms.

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

The whole library of the plan against the run of e527edc: 15 leaf cells, tile8_dyn and tile8_static with their benches, adder32_dyn and adder32_static, the adder32 bench with its swept withdrawal and the macro table, both C0 fault entries, the kit's KLayout LVS deck on every leaf cell and tile8_dyn, and the klayout-pex vectors at tt and ss. The macro table comes from the adder32 bench's own decks, with constant and idle segments appended (shared design review, finding 16). Each line gives CPU seconds and names the measured figure that it scales.

Measured figures used throughout:

- 1.1 ms per device per simulated ns, the upper end of the 8 and 32-bit stand-ins of the tile and macro (0.85 to 1.09 ms, Keeper and charge-sharing benches, section Tile and macro benches).
- 4.8 ms per device for reading a deck and its operating point: 176 CPU s for the 36,393 devices of the share deck of e527edc at tt, with the transient replaced by `op` (of which about 110 s read and expand the netlist).
- Cycles from completion times of the stand-ins plus a return path read from Liberty at 25 fF (hvd_celem_a twice, the EVAL driver, the carry precharge, hvd_cvalid falling and the BUSY tree: 2.6 ns at tt for a tile and 2.9 ns for the macro, 1.45 times that at ss and 0.7 times at ff). A tile cycle is then 3.6, 5.3 and 2.5 ns with random operands and 4.7, 7.0 and 3.3 ns with the carry through all bits, at tt, ss and ff. A macro cycle is 4.7, 6.9 and 3.3 ns and 9.9, 14.9 and 7.0 ns. The tile's 20 ns time-out, four times its cycle at ss by the plan, agrees.
- Devices of cells not drawn yet, assumed: hv_inv_x1 2, hv_buf_x4 8, hv_nand2_x1 4, hv_nand4_x1 8, hv_nor2_x1 4, hvs_addcell 44 (a mirror full adder and the VO selection). tile8_dyn 375, tile8_static 390, adder32_dyn and adder32_static 1,510 each. The benches drive each operand rail through a cell of 4 devices on its own supply.

| item | measured figure it scales | by | CPU s |
|---|---|---|---|
| install, test, GDS, LEF, Verilog, decks, flow, cost table | 170 s of steps that run one after another | as measured | 170 (wall) |
| characterisation of the nine drawn cells | 2,992 CPU s | as measured | 2,992 |
| `signoff run` on the nine drawn cells | 2,563 s with both cores busy | two cores | 5,126 |
| of which the share deck | 952, 917 and 955 CPU s per corner on one core each, at 588c86d | | 2,824 |
| characterisation of the six static cells | hvd_cvalid: 2.1 CPU s per arc group and corner, 0.5 s per input pin and corner | 50 arc groups and 15 pins per corner, each scaled by its cell's devices over hvd_cvalid's 6; hvs_addcell alone has 30 groups | 1,581 |
| signoff's checks of the six static cells | 2,082 CPU s of checks other than spec for the seven characterised cells (415 arcs items) | about 470 arcs items for the six, from their arc groups and pins against hvd_cvalid's 44 | 2,358 |
| drc, lvs, pex, lef and original of the four blocks | routed check of hv_demo: 110 s for 210 devices | 3,785 devices | 1,983 |
| logic and arcs of the four blocks | none | each block's [[cell]] names its bench, which stands in for logic and arcs (assumed; a whole-vector logic run of adder32_dyn would not fit) | 0 |
| tile8 bench at three corners (tile8_errors, tile8_timeouts) | 1.1 ms per device and ns, 4.8 ms per device and deck | 530 devices (tile8_dyn, bench controller, rail drivers); 64 random and 8 directed cycles and 20 ns of start: 288, 415 and 206 ns | 538 |
| tile8_static bench at three corners | the same | 460 devices, the same cycles | 467 |
| adder32 bench at three corners, locked rows and macro table | the same | 2,030 devices (adder32_dyn and 130 rail drivers), four decks per corner; 32 random, 8 directed and 8 withdrawn cycles (twice a random cycle each), 16 constant cycles, 16 idle operand changes of 2 ns and 20 ns of start: 432, 613 and 319 ns | 3,163 |
| macro table of adder32_static at tt | the same | 1,770 devices; 16 random, 16 constant and 16 idle cycles of 5 ns and 20 ns of start (at all three corners: 1,545) | 523 |
| C0 fault entries, two | the same, and 2 s of `make views` | 530 devices, about 35 ns per corner up to the first time-out | 142 |
| kit's KLayout LVS deck on 15 leaf cells and tile8_dyn | run_lvs.py: 6.4 and 7.1 CPU s on hvd_carry and hvd_and8_nora | 7 s per leaf cell, 20 s for tile8_dyn | 125 |
| klayout-pex vectors on tile8_dyn at tt and ss | 1.1 ms per device and ns; the extraction not measured, klayout-pex not being installed here | 530 devices, 64 random cycles and 20 ns of start at tt and ss; 60 s for the extraction | 420 |
| growth of the serial steps | test 33 s, GDS and LEF 2 s, flow 130 s | tests of the tiler, static cells and comparison, the tiler's GDS and LEF, six more cells in hv_demo | 90 (wall) |

Two cores: the serial steps take 260 s, and the rest, 4,573 CPU s of characterisation, 545 s of project checks and 14,299 s of `signoff run`, runs on both cores, 9,709 s. That is 9,969 s, 166 minutes, against 60 minutes and against the fallback of 110. The nine drawn cells alone already take 71.3 minutes. Of the 95 minutes that the rest of the library adds, the adder32 bench takes 26, the six static cells 33 (characterisation 13, checks 20), the block checks 17, the tile benches 8, the static macro table 4, the KLayout checks 5 and the rest 3.

Eight cores: the share deck's three runs hold three cores for about 1,000 s each, and the rest of `signoff run`, 11,475 CPU s, shares the other five. The model gives 260 s of serial steps, 572 s of characterisation, 121 s of project checks and 2,295 s of `signoff run`: 3,247 s, 54 minutes. For the nine drawn cells alone the same model gives 1,861 s, where the spec check's 1,317 s on eight cores at f3fe98d sets `signoff run`, against the 2,005 s measured on eight cores at f2d22e6. Scaled by that ratio, the whole library takes 3,498 s on eight cores, 58 minutes. Scaled by the second eight-core run, of 58b909a (2,186 s), it takes 3,814 s, 64 minutes. The eight-core projection is therefore at the limit of 60 minutes, inside it by 2 minutes on the faster run and past it by 4 on the slower, and it stands on signoff/pending with the two-core overrun.

No change that keeps every table point, corner, vector class, fault entry and limit fits two cores in 110 minutes: the characterisation of the 15 cells and signoff's checks of them alone take 100 minutes of two cores, before any block or its bench. The overrun is on signoff/pending as heavyoxide:budget:ci with these figures.


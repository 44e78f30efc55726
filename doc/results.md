# Results

These are the results of CI runs of commit 73714c7 on a clean clone with an empty HOME, on an 8-core machine and again restricted to two of its cores with taskset. One later commit of the same issue shortened the Metal1 ends of the two t joins in hvd_carry by 0.05 um. signoff run passed whole again on it with the same verdict and all three faults caught, and hvd_carry's wiring fell from 14.34 to 14.31 fF. No other later commit changed a drawn shape, which a comparison of every GDS before and after showed.

## Sign-off

The verdict line of `signoff run signoff/hvlib.toml` was:

    SIGNOFF OPEN hvlib (not signed off): 3 passed; open: drc, abutment, lvs, pex, lef, original, routed, logic, liberty, arcs, spec; not applicable: goals

lock, rebuilt and faults passed. Every other check is open only for the cells, blocks, Liberty, routed block and benches that are not built yet, each of which has its row in signoff/pending.

| cell | drc | lvs | pex | lef | original | logic (tt, ss, ff) |
|---|---|---|---|---|---|---|
| hv_tap | pass | pass | pass | pass | not compared (no device) | no output |
| hvd_pch | pass | pass | pass | pass | pass | pass, 48 steps |
| hvd_carry | pass | pass, 18 devices | pass | pass | pass | pass, 225 steps per output |
| hvd_sum | pass | pass, 14 devices | pass | pass | pass | pass, 225 steps |

Abutment passed on 36 side-by-side junctions in 10 rows of 5.88 um, with the four drawn cells meeting themselves and each other in every flip.

| fault | caught by | what the check saw |
|---|---|---|
| keeper contact of hvd_pch removed | lvs of hvd_pch | an sg13_hv_pmos gate on a net of its own |
| ThickGateOx opened over the left foot of hvd_carry | lvs of hvd_carry | one sg13_lv_nmos in the layout, none in the schematic |
| A and the carry in swapped in hvd_carry | logic of hvd_carry | 15 of 225 steps differ at tt, the first with A = 0, B = 1 and carry 1 |

The plan expected the swap to show only while the carry in is still null. In the drawn circuit it also shows with a carry in present, because a swapped pass device on x0 then finds a path to ground through the propagate pair.

| cell | width (um) | area (um2) | wiring (fF) |
|---|---|---|---|
| hv_tap | 1.92 | 11.29 | 0.27 |
| hvd_pch | 4.80 | 28.22 | 3.36 |
| hvd_carry | 15.36 | 90.32 | 14.34 |
| hvd_sum | 14.40 | 84.67 | 13.47 |

The areas and wiring capacitances are signoff's figures. The areas equal the widths times the row height of 5.88 um. Delays, precharge times and charge sharing of the central cells are in Cells, section Sizing of the central cells.

## CI wall time

| step | 8 cores (s) | 2 cores (s) |
|---|---|---|
| install (pip) | 2 | 1 |
| test (`make test`, 190 tests) | 2 | 2 |
| make (build and `signoff run`) | 73 | 123 |
| whole of .ci/run | 77 | 126 |

On two cores the longest signoff checks were logic (76 s), faults (45 s), drc and abutment (43 s each), which run side by side. Each fault is a copy of the project with its own build, so every new [[fault]] adds to the faults check. The study decks are not run in CI. On this machine one run of study/extracted.sp took 45 to 50 s with four running at once and about 140 s with six running beside a signoff run.

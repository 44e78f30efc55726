# Results

These are the results of CI runs of commit b532d8f on a clean clone with an empty HOME, on an 8-core machine and again restricted to two of its cores with taskset.

## Sign-off

The verdict line of `signoff run signoff/hvlib.toml` was:

    SIGNOFF OPEN hvlib (not signed off): 3 passed; open: drc, abutment, lvs, pex, lef, original, routed, logic, liberty, arcs, spec; not applicable: goals

lock, rebuilt and faults passed. Every other check is open only for the cells, blocks, Liberty, routed block and benches that are not built yet, each of which has its row in signoff/pending.

| cell | drc | abutment | lvs | pex | lef | original | logic (tt, ss, ff) |
|---|---|---|---|---|---|---|---|
| hv_tap | pass | pass | pass | pass | pass | not compared (no device) | no output |
| hvd_pch | pass | pass | pass | pass | pass | pass | pass |

The keeper fault of hvd_pch was caught by lvs of hvd_pch, which found an sg13_hv_pmos gate on a net of its own.

| cell | width (um) | area (um2) |
|---|---|---|
| hv_tap | 1.92 | 11.29 |
| hvd_pch | 4.80 | 28.224 |

The areas are signoff's figures, and they equal the cells' widths times the row height of 5.88 um.

## CI wall time

| step | 8 cores (s) | 2 cores (s) |
|---|---|---|
| install (pip) | 2 | 3 |
| test (`make test`, 59 tests) | 1 | 1 |
| make (build and `signoff run`) | 13 | 25 |
| whole of .ci/run | 16 | 28 |

On two cores the longest signoff checks were logic (21 s), abutment (20 s) and drc (20 s), which run side by side. The characteriser, the flow and the benches will take most of the 60-minute budget, and their times will be added here as they land.

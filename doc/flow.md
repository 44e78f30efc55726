# Routed block

The routed block shows that the row cells work in an ordinary OpenROAD flow. `flow/platform/` is a platform of OpenROAD-flow-scripts for hvSite, and `flow/designs/hv_demo/` is one design on it that uses every drawn row cell. `make flow` runs `flow/run.sh`, which lays the platform into a run folder outside the repository and runs the flow there, then checks the row-end taps of the placement and runs the design's bench on the routed netlist. The routed database, GDS, netlist and reports land in build/flow/hv_demo/, where signoff's routed check reads the database and the GDS.

## Platform

| item | value | source |
|---|---|---|
| technology LEF | sg13g2_tech.lef | the kit, copied into the run folder at run time |
| KLayout technology and layer map | sg13g2.lyt, sg13g2.map | the kit, with the map's path made absolute |
| cell LEF | hvSite and every drawn cell in one file | build/lef/, merged by flow/run.sh |
| Liberty | heavyoxide_tt.lib | build/lib/ |
| GDS | one file per drawn cell | build/gds/ |
| site | hvSite, 0.48 by 5.88 um | |
| tracks | 0.42 um on Metal1, Metal3 and Metal5 (horizontal), 0.48 um on Metal2 and Metal4 (vertical), offset 0 | make_tracks.tcl |
| routing layers | Metal2 to Metal5 | |
| taps | hv_tap as endcap at both ends of every row and as tap inside, `tapcell -distance 18.96` | tapcell.tcl |
| fill | hv_fill | |
| supplies | the cells' 0.44 um Metal1 rails, a 1.20 um Metal4 strap over each column of end taps (VDD left, VSS right), 1.20 um Metal5 straps every 11.76 um, pins on Metal5 | pdn.tcl |
| wire RC before routing | the kit LEF's values of Metal3 (signal) and Metal4 (clock) | setRC.tcl |

tapcell puts a row's taps 2 x 18.96 um apart and staggers them by 18.96 um between rows, where 18.96 um is half the template's longest row between two taps (Slice template, section Taps and supplies). Because the kit's LU.b flags only an active that lies wholly beyond 20 um, `python -m heavyoxide.taps` reads the routed DEF and fails unless every row starts and ends with hv_tap and no two taps of a row are more than 37.92 um apart.

The library has one buffer (hv_buf_x4) and no tie cell or antenna diode. The platform leaves out tie repair, port buffering, timing-driven placement, repair_design, CTS and the repairs after CTS and global routing, and antenna repair (no_buffer.tcl replaces repair_design and clock_tree_synthesis in their steps, and stops a design that has a clock). The netlist is placed and routed as it is written, which is the netlist that the bench runs. A flow with the repairs on and hv_buf_x4 as its only buffer has not been run, and this stands in signoff/pending.

## hv_demo

A 4-bit dual-rail domino adder with its evaluate controller and completion, and beside it the static completion trees and two bits of the static adder, written as a structural netlist (hv_demo.v). It uses every row cell. The flow's synthesis step copies it unchanged.

| port | direction | function |
|---|---|---|
| REQ | input | request: evaluate while high, precharge while low |
| RDY | input | receiver ready; EVAL rises only with REQ and RDY both high |
| A[3:0], A_N[3:0], B[3:0], B_N[3:0] | input | operands and their complements, stable while REQ is high |
| CI, CI_N | input | carry in and its complement |
| S[3:0] | output | sum, low in precharge |
| C0O, C1O | output | carry out, dual rail, both low in precharge |
| DONE | output | high in evaluate once every bit's carry out is known, low in precharge |
| DONE8 | output | as DONE, through hvd_and8_nora |
| BUSY | output | static OR of the four V lines |
| VALL | output | static AND of the four V lines |
| SS[1:0], SCO | output | static sum and carry out of A[1:0], B[1:0] and CI |
| SVO | output | VO of the second static bit, REQ passed along the VO chain |
| VDD, VSS | supply | 3.3 V, pins on Metal5 |

| instance | cell | role |
|---|---|---|
| ctl | hvd_celem_a | EVAL = REQ & (RDY \| EVAL): a RDY that falls during evaluate does not cut it short |
| drive | hv_buf_x4 | drives EVAL into the bits, as into a tile's EVAL line |
| cin0, cin1 | hvd_pch | CI_N and CI onto the carry rails of bit 0, low in precharge |
| carry0 to carry3 | hvd_carry | the carry chain |
| sum0 to sum3 | hvd_sum | sum of each bit from its carry in pair |
| valid0 to valid3 | hvd_cvalid | V of each bit from its carry out pair |
| done | hvd_and4_domino | DONE = EVAL & V0 & V1 & V2 & V3 |
| done8 | hvd_and8_nora | DONE8 = EVAL & V0 & ... & V3, each V on one input of each nibble |
| busy01, busy23, busy | hv_nor2_x1, hv_nand2_x1 | BUSY = V0 \| V1 \| V2 \| V3, as in a tile's BUSY tree |
| all4, all | hv_nand4_x1, hv_inv_x1 | VALL = V0 & V1 & V2 & V3 |
| static0, static1 | hvs_addcell | two bits of the static adder, START and bit 0's VI from REQ |
| taps and fill | hv_tap, hv_fill | inserted by the flow |

The die is 58.56 by 82.32 um, and the core holds ten rows of 80 sites (38.40 by 58.80 um) from (10.08, 11.76) um, so the core's origin lies on both track grids and on whole rows.

The bench (hv_demo_tb.v, `python -m heavyoxide.demo NETLIST`) runs the netlist with the cells' Verilog models in Icarus at zero delay. Through a four-phase cycle it checks all 512 operand pairs and carry ins in precharge, in evaluate and with RDY dropped during evaluate, and then that EVAL waits for a late RDY: 1,540 cases. In each it checks S, the carry out, DONE, DONE8, BUSY and VALL, the static sum and carry of the low two bits, and SVO against REQ. It expects its results from the sum of the operands, not from the netlist. The tests run it on the written netlist, and `make flow` on the routed one. A planted fault, the carry rails of bit 2 swapped at its hvd_sum (tests/faults/demo_sum_rails.patch), is a [[fault]] entry that the bench must catch; that netlist still routes and matches its own layout.

Not checked here: timing (the block has no clock and the SDC no path constraint) and the block's function in ngspice. Slew and capacitance are held to the Liberty's limits by the flow's own reports, which signoff does not judge for a cell library.

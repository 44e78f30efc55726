# Cells

Every cell is a row cell on hvSite, drawn on the slice template with sg13_hv_nmos and sg13_hv_pmos only. The dynamic cells are footed domino gates. EVAL low precharges the dynamic node to VDD, EVAL high lets the pull-down stack evaluate, and a half keeper, a weak pmos gated by the output, holds the node high once the output is low.

## hvd_pch

A footed domino buffer, Y = EVAL & A. It drives the two carry rails into bit 0 of the macro, so its output inverter uses the full height of both bands.

| pin | direction | function |
|---|---|---|
| A | input | data, stable while EVAL is high |
| EVAL | input | precharge when low, evaluate when high |
| Y | output | EVAL & A, low during precharge |
| VDD, VSS | supply | 3.3 V |

| device | role | W (um) | L (um) |
|---|---|---|---|
| MPRE | precharge of x | 1.00 | 0.45 |
| MKEEP | half keeper of x, gate Y | 0.30 | 0.58 |
| MIN | input A, drain on x | 1.40 | 0.45 |
| MFOOT | foot, gate EVAL | 1.40 | 0.45 |
| MPOUT | output pmos | 2.40 | 0.45 |
| MNOUT | output nmos | 1.40 | 0.45 |

The dynamic node is x and the node between MIN and MFOOT is n1. The pull-down stack and the output nmos fill the nmos band, and the output pmos fills the pmos band. The keeper is the narrowest contacted pmos at the longest gate that fits between two contact columns. Its W/L is a third of the stack's (0.52 against 1.56 for two 1.40/0.45 devices in series) before the lower hole mobility is counted, which puts it near the tenth of the pull-down's strength that the plan asks for. The keeper and charge-sharing benches will measure this.

The cell is 4.80 um wide (ten sites). From left to right the columns hold Y, the output gate, a supply contact, the keeper, x, EVAL, a supply contact, A and x again. Y runs on the high gate track from the output to the keeper's gate contact. x runs on the middle track from the output gate to the nmos drain of MIN, under the gate contacts of the keeper and EVAL and over that of A.

## hv_tap

The tap cell ties the NWell to VDD and the substrate to VSS and holds no device. It is 1.92 um wide, so its NWell tie lies NW.e1 inside the well at either end of a row. Each tie fills its band with a column of contacts strapped to its rail. The substrate tie has its own pSD, and no pSD lies over the NWell tie. One hv_tap stands at each end of every row.

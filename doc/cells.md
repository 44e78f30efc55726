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

## hvd_carry

The dual-rail carry of one bit, after figure 12(b) of "Utilising Dynamic Logic for Low Power Consumption in Asynchronous Circuits", section 6. While EVAL is high each rail passes the carry in when A and B differ and A itself when they are equal. Both rails stay low until the carry in arrives unless the bit generates or kills. The two rails share one propagate node t, which the carry-in devices of both rails sit on and which the operands join to ground through a pass pair, so the propagate network is drawn once.

| pin | direction | function | place |
|---|---|---|---|
| A, A_N | input | operand A and its complement, stable while EVAL is high | Metal1, under tracks A and A_N |
| B, B_N | input | operand B and its complement, stable while EVAL is high | Metal1, under tracks B and B_N |
| C0I, C1I | input | carry in, dual rail, both low until it arrives | Metal2, carry in columns |
| EVAL | input | precharge when low, evaluate when high | Metal1, under track EVAL |
| C0O | output | EVAL & (A_N & B_N \| (A ^ B) & C0I) | Metal2, carry out column |
| C1O | output | EVAL & (A & B \| (A ^ B) & C1I) | Metal2, carry out column |
| VDD, VSS | supply | 3.3 V | Metal1 rails |

| device | role | W (um) | L (um) |
|---|---|---|---|
| MFOOT0, MFOOT1 | feet, gate EVAL | 1.40 | 0.45 |
| MBN, MB | B_N from ra and B from rb to the feet | 1.40 | 0.45 |
| MG0, MG1 | kill (A_N, x0 to ra) and generate (A, x1 to rb) | 1.40 | 0.45 |
| MPA, MPAN | propagate pair, A from t to ra and A_N from t to rb | 1.40 | 0.45 |
| MC0, MC1 | carry in, C0I from x0 to t and C1I from x1 to t | 1.40 | 0.45 |
| MPRE0, MPRE1 | precharge of x0 and x1 | 1.00 | 0.45 |
| MKEEP0, MKEEP1 | half keepers, gates C0O and C1O | 0.30 | 0.58 |
| MPOUT0, MPOUT1 | output pmos | 2.40 | 0.45 |
| MNOUT0, MNOUT1 | output nmos | 0.60 | 0.45 |

The dynamic nodes are x0 and x1. The cell is 15.36 um wide (32 sites). The output stage of rail 0 (inverter, keeper, precharge) sits at the left end and that of rail 1 at the right end, mirrored. Between them the nmos row holds two stacks, from the left foot through ra, x0, t and the A device back to ra, and from rb through t, x1 and the generate device to rb and the right foot. The two ra columns and the two rb columns are joined on the upper channel under the stack, the two t columns on the middle gap track, the feet's EVAL on the lower channel. A_N runs on the high gap track and A in the pmos band over the stack, which holds no pmos. x0 and x1 reach their inverters on the middle track. Every stack contact column except the supply ones holds two contacts, which opens the two channels.

The carry pins are Metal2 strips on the four carry columns of Slice template, section Carry columns (C0O at 0.48 um, C0I at 5.76 um, C1I at 9.60 um and C1O at 14.88 um). The carry in pins reach from their Via1 under the carry-in gates at 1.68 um up to tracks C0S and C1S, and the carry out pins sit on the output drains at tracks C0V and C1V.

## hvd_sum

The domino sum of one bit, after figure 12(a) of the same paper: the XOR of A and B raised by carry 0 and the XNOR raised by carry 1. The carry-in devices sit at the top of the stack, on the dynamic node, so a late carry meets a stack that has already discharged. The XOR and XNOR share their A pass devices and their B devices through the nodes ra and rb.

| pin | direction | function | place |
|---|---|---|---|
| A, A_N, B, B_N | input | operands and complements, stable while EVAL is high | Metal1, under their tracks |
| C0I, C1I | input | carry in, dual rail, both low until it arrives | Metal1, under tracks C0S and C1S |
| EVAL | input | precharge when low, evaluate when high | Metal1, under track EVAL |
| S | output | EVAL & ((A ^ B) & C0I \| ~(A ^ B) & C1I) | Metal1, under track S |
| VDD, VSS | supply | 3.3 V | Metal1 rails |

| device | role | W (um) | L (um) |
|---|---|---|---|
| MFOOT0, MFOOT1 | feet, gate EVAL | 1.40 | 0.45 |
| MBN, MB | B_N from ra and B from rb to the feet | 1.40 | 0.45 |
| MPA, MPAN | carry 0 branch, A from p to ra and A_N from p to rb | 1.40 | 0.45 |
| MQA, MQAN | carry 1 branch, A from q to rb and A_N from q to ra | 1.40 | 0.45 |
| MC0, MC1 | carry in, C0I from x to p and C1I from x to q | 1.40 | 0.45 |
| MPRE | precharge of x | 1.00 | 0.45 |
| MKEEP | half keeper, gate S | 0.30 | 0.58 |
| MPOUT | output pmos | 2.00 | 0.45 |
| MNOUT | output nmos | 1.00 | 0.45 |

The dynamic node is x. The cell is 14.40 um wide (30 sites), with the output stage at the left end as in hvd_carry. The stack is drawn in three pieces, the left foot with MBN and MQAN, the carry branches with MPA, MC0, MC1 and MQA, and MPAN with MB and the right foot. ra and p are joined on the upper channel, q and rb on the middle gap track. x lies between the two branches, whose joins pass above and below it, so a Metal2 jumper on its own column (8.16 um) lifts it to the pmos band, where it runs to the output stage. The jumper is the only Metal2 of the cell and lies on no pin column. The carry-in gates carry their poly into the pmos band and are contacted there, at the heights of tracks C0S and C1S.

## hvd_celem_a

An asymmetric C-element of the handshake, Z+ = A & (B | Z). Z rises once A and B are both high and falls as soon as A falls. With A high and B low it holds. B is the plus input, which acts on the rising edge only. The cell is static and fully complementary. A complex gate drives the node zn and an inverter drives Z, which is fed back to the gates of MNZ and MPZ. The pull-down of zn is MNA in series with MNB and MNZ in parallel, and the pull-up is MPA in parallel with MPB and MPZ in series, so the two networks never conduct together and no device is ratioed against another.

| pin | direction | function |
|---|---|---|
| A | input | Z falls when A is low, rises when A and B are both high |
| B | input | plus input, acts only while A is high |
| Z | output | A & (B \| Z), holds with A high and B low |
| VDD, VSS | supply | 3.3 V |

| device | role | W (um) | L (um) |
|---|---|---|---|
| MNA | input A, from m to VSS | 1.40 | 0.45 |
| MNB | input B, from zn to m | 1.40 | 0.45 |
| MNZ | feedback, gate Z, from zn to m | 0.60 | 0.45 |
| MPA | input A, from zn to VDD | 2.40 | 0.45 |
| MPB | input B, from k to VDD | 1.00 | 0.45 |
| MPZ | feedback, gate Z, from zn to k | 1.00 | 0.45 |
| MPOUT | output pmos | 2.00 | 0.45 |
| MNOUT | output nmos | 1.00 | 0.45 |

The node zn is pulled down only through MNA and MNB and pulled up only through MPA, so these three fill their bands. MNZ turns on only after Z has risen and MPZ only after Z has fallen, so MNZ and the pair MPB and MPZ never move zn from one rail to the other. They hold the state and are drawn narrow, which keeps the load on B and on Z small. The output inverter is that of hvd_sum, because Z drives an hv_buf_x4 or the input of another C-element and not a long line.

The cell is 4.80 um wide (ten sites). Both rows share every gate column. From left to right the gates are the inverter's input zn, A, the feedback Z and B. The contact columns hold Z, VDD, zn, k and VDD in the pmos row and Z, VSS, m, zn and m in the nmos row, so the inverter shares its supply contacts with the complex gate. Z runs on the middle gap track from the output drains to the feedback gate, and zn on the high track from the inverter's gate to the drain of MPA and the common drain of MNZ and MNB. The two m columns are joined on the upper channel under the nmos, which the capped contact stacks leave free. A and B are contacted on the low track and land at 1.68 um on their own columns (1.92 and 3.84 um), and Z lands at the same height on the output drain (0.48 um).

## Sizing of the central cells

Both cells use 1.40 um devices throughout the stack, the height of the nmos band. The weakest pull-down is four in series (carry in, pass device, B device, foot). The foot is as wide as the stack because it sinks the whole discharge of a rail. The precharge pmos is 1.00 um, and a narrower one saved almost nothing in evaluation while precharge grew. The keeper is the narrowest and longest single pmos that the template allows.

The output inverter of hvd_carry is skewed towards the rising carry, 2.40 um pmos against 0.60 um nmos, which shortens every stage of the ripple. The price is a larger output glitch when charge is shared, because the inverter then switches higher, and a slower fall of the rails at precharge. hvd_sum keeps 2.00/1.00 because S leaves the macro and must also fall into the datasheet's load, which no bench has yet exercised.

These figures come from the decks in study/ at commit 0a07cbf: sizing.sp on the schematics and extracted.sp on the netlists of `signoff extract`, each run once per corner after setting its three corner lines, and keeper.sp. The chain is six hvd_carry cells propagating (A = 1, B = 0), each rail loaded by the next bit, an hvd_sum carry input and 9 fF, with S at 20 fF. The charge-sharing cases are the worst of a pre-layout sweep over every ordered pair of the twelve input states, whose decks are not kept in the repository. The decks here run only those cases. For hvd_carry it is A = 1, B = 0 with no carry (t and ra discharge), then A = B = 1 with carry 0 (x0 meets t and ra), and the mirror case for x1. For hvd_sum it is the same sequence, in which x meets p and ra.

Those runs set `rshunt=1e12`, which the study decks no longer do. The four decks were run again with and without it at the corner each one names (tt, and ss for and4_share.sp), extracted.sp on the cells as drawn now. Without the shunt the first carry stage moved by 1 ps and no droop or glitch by more than 0.02 points of VDD. The table keeps the figures of 0a07cbf.

| figure | tt | ss | ff |
|---|---|---|---|
| carry 1 stage delay, extracted (ps) | 223 | 347 | 157 |
| carry 0 stage delay, extracted (ps) | 183 | 288 | 128 |
| sum delay, carry 0 to S, extracted (ps) | 243 | 382 | 170 |
| slowest x precharge, EVAL falling to 90 % (ps) | 408 | 619 | 293 |
| worst dynamic node droop, hvd_carry (% of VDD) | 38.8 | 38.7 | 37.7 |
| worst carry output glitch (% of VDD) | 3.7 | 4.0 | 3.5 |
| worst dynamic node droop, hvd_sum (% of VDD) | 31.0 | 30.6 | 30.5 |
| worst S glitch (% of VDD) | 0.7 | 0.7 | 0.8 |
| carry 1 and carry 0 stage, schematic (ps) | 218, 188 | 338, 295 | 154, 132 |
| worst carry output glitch, schematic (% of VDD) | 4.8 | 5.6 | 4.2 |

With the first output inverter (2.00/1.00) the schematic gave 382 and 332 ps per stage at ss and a 2.8 % glitch, so the skew buys about 11 % of every carry stage for less than 3 points of glitch. The charge_share row allows 10 %. After the Metal1 ends of the t joins were shortened, a new run of extracted.sp at ss gave the same figures to the table's rounding, except a carry droop of 38.6 %.

The keeper carries a fifth of the weakest pull-down's current, not the tenth that the plan assumed (keeper.sp: 57 against 289 uA at tt, 31 against 161 uA at ss, 96 against 451 uA at ff). Most of the difference is the body effect on the upper devices of the thick-oxide stack. A stack of two keeper devices would halve the ratio. The charge-sharing bench decided against it: with keepers of twice the length, its two worst pairs at ss glitched 12.4 % and 11.7 %, past the limit, against 9.2 % with one device (Keeper and charge-sharing benches).

## hvd_cvalid

Carry valid of one bit, V = C0 | C1: a static NOR2 of the two carry rails and an inverter. In a slice it takes the carry out pair of hvd_carry on the tracks C0V and C1V and drives the tile's V line to hvd_and8_nora. The NOR2 inputs are small, since every gate on a carry rail slows the carry chain. The inverter is sized like the other output stages, for a V line of up to 47 um (eight rows) and one AND8 input.

| pin | direction | function | place |
|---|---|---|---|
| C0, C1 | input | carry rails, dual rail, both low in precharge | Metal1, under tracks C0V and C1V |
| V | output | C0 \| C1 | Metal1, under track V |
| VDD, VSS | supply | 3.3 V | Metal1 rails |

| device | role | W (um) | L (um) |
|---|---|---|---|
| MN0, MN1 | NOR2 pull-downs, gates C0 and C1, nz to VSS | 0.60 | 0.45 |
| MP0, MP1 | NOR2 pull-up in series, VDD to k to nz | 1.20 | 0.45 |
| MPOUT | output pmos | 2.00 | 0.45 |
| MNOUT | output nmos | 1.00 | 0.45 |

The cell is 8 sites (3.84 um) wide. The pmos series node k has no contact. The input pads rise from the high gap track over their pmos gates to the heights of C0V and C1V.

## hvd_and4_domino

The last stage of the completion tree, Y = EVAL & A & B & C & D: a footed domino gate with a stack of five nmos (A next to x, then B, C, D and the foot), a half keeper and the output inverter of hvd_pch. Its inputs are the outputs of the tiles' AND8 stages, which rise during evaluate, so no input is held stable through evaluate and the cell has no setup or hold.

| pin | direction | function |
|---|---|---|
| A, B, C, D | input | completion inputs, low in precharge, rise during evaluate |
| EVAL | input | precharge when low, evaluate when high |
| Y | output | EVAL & A & B & C & D |
| VDD, VSS | supply | 3.3 V |

| device | role | W (um) | L (um) |
|---|---|---|---|
| MPRE | precharge of x | 1.00 | 0.45 |
| MKEEP | half keeper of x, gate Y | 0.30 | 0.58 |
| MA, MB, MC, MD | inputs, x to n1 to n2 to n3 to n4 | 1.40 | 0.45 |
| MFOOT | foot, gate EVAL | 1.40 | 0.45 |
| MPOUT | output pmos | 2.40 | 0.45 |
| MNOUT | output nmos | 1.40 | 0.45 |

The cell is 16 sites (7.68 um) wide. The stack nodes n1 to n4 are plain diffusion between gates, with no contact, so they hold little charge. In study/and4_share.sp at ss, on the schematic, the case of A low with B, C and D high in the first cycle and A, B and C high with D low in the second made x fall by 6.7 % and Y rise by 0.34 % of VDD, and Y rose 413 ps after the inputs into 10 fF. The keeper is the half keeper of the other dynamic cells, the narrowest and longest pmos of the template.

## hvd_and8_nora

The NORA stage of the completion tree, Y = EVAL & V0 & ... & V7. Two footed n-dynamic stages, one per nibble, are precharged high while EVAL is low and pull their dynamic node low when all four of their inputs are high (xa for V0 to V3, xb for V4 to V7). The nodes drive a p-dynamic stage of two series pmos, VDD to MPA (gate xa) to m to MPB (gate xb) to Y, so Y is itself the p-dynamic node and the output. Y and the series node m are predischarged while EVAL is low through an inverted EVAL (eb), and Y rises once both nibbles are complete. Its inputs are the C_valid lines of a tile, which rise during evaluate, so the cell has no setup or hold.

| pin | direction | function |
|---|---|---|
| V0 to V7 | input | completion inputs, low in precharge, rise during evaluate |
| EVAL | input | precharge when low, evaluate when high; a Metal2 line along the cell at the height of the EVAL track |
| Y | output | EVAL & V0 & ... & V7 |
| VDD, VSS | supply | 3.3 V |

| device | role | W (um) | L (um) |
|---|---|---|---|
| MPREA, MPREB | precharge of xa and xb | 1.00 | 0.45 |
| MKEEPA, MKEEPB | half keepers of xa and xb, gates ka and kb | 0.30 | 0.58 |
| MKAP, MKBP | keeper gate inverters, pmos | 1.00 | 0.45 |
| MKAN, MKBN | keeper gate inverters, nmos | 0.60 | 0.45 |
| MA0 to MA3, MB0 to MB3 | inputs, V0 and V4 next to xa and xb | 1.40 | 0.45 |
| MFOOTA, MFOOTB | feet, gate EVAL | 1.40 | 0.45 |
| MPA, MPB | p-stage, gates xa and xb | 2.40 | 0.45 |
| MDISY | predischarge of Y, gate eb | 1.00 | 0.45 |
| MDISM | predischarge of m, gate eb | 0.60 | 0.45 |
| MKEEPY1 to MKEEPY3 | keeper of Y, a stack of three, gate yn | 0.30 | 0.58 |
| MYP, MYN | keeper gate inverter of Y | 1.00, 0.60 | 0.45 |
| MEP, MEN | EVAL inverter onto eb | 1.00, 0.60 | 0.45 |

The n-stages take the half keeper of the other dynamic cells. Their nodes have no inverter of their own on the way out, because they drive the p-stage directly, so each carries a small inverter for its keeper gate.

The keeper of Y is a stack of three long nmos. A single 0.30 by 0.58 um nmos carries more than half the current of the two series pmos and slows Y by about 40 % (finding 12 of the shared design review). In study/and8_nora.sp on the schematic, with 5 fF on Y, the stack of three slows the rise of Y, counted from xa falling, by 13.0 % at tt, 11.8 % at ss and 14.3 % at ff against a copy with yn held low. A stack of two gave 17.3 % at tt.

The series node m is predischarged with Y. Without it, a completed cycle leaves m near VDD, and when the next cycle completes nibble B first (MPB next to Y) while nibble A waits, m shares its charge onto Y (finding 15). With the predischarge, m and Y start every evaluate at 0 V. On the extracted cell that pair lifts Y by 0.30 % of VDD at tt, 0.42 % at ss and 0.23 % at ff. `bash study/and8_series_node.sh` runs it again on a copy of the extracted netlist without MDISM: m then starts the second evaluate at 3.22 V at ss, above the 3.0 V supply, and Y rises by 3.03 % at tt, 3.04 % at ss and 2.85 % at ff. That is well below the third of VDD that the finding estimated, because MPB's own gate charge and the keeper stack take part of the step, but it is ten times the glitch with the predischarge.

The cell is 60 sites (28.80 um) wide. Nibble B sits at the left with its foot at column 2, nibble A at the right with its foot at column 58, and the p-stage, the EVAL inverter and the keeper of Y lie between them. The three gap tracks are taken by the input pads, xb and xa (high), the keeper gates kb, ka and the output Y (mid), and eb and yn (low). Because every gap track is busy somewhere, EVAL runs on Metal2 at the height of its Metal3 track, with a Via1 onto each EVAL gate, and xb and xa reach the gates of MPB and MPA over Metal2 along the top of the pmos. The EVAL inverter is 0.60 um wide, which leaves room for its poly contact under the nmos, right on the EVAL line. The Metal2 line of EVAL is its pin. The Metal2 of xa and xb and the jumpers over the gap tracks are in the LEF's obstructions.

In the keeper and share benches on the extracted cell, the worst glitch of the cell is xa's own fall, 5.71 % of VDD at ss, for V0 low with the rest high and then V0 to V2 high with V3 low, while nibble B is complete. Y never rises by more than 0.94 % (ff). Through 1 ms at 125 C no node moves by more than 0.009 % of VDD. The keeper of Y slows its rise by 6.7 % at tt, 5.8 % at ss and 7.4 % at ff with 2 fF on Y (Keeper and charge-sharing benches, section Results).

The Liberty gives the cell 0.563 ns from EVAL rising to Y at tt with 25 fF and 0.25 ns of slew, and 0.458 to 0.512 ns from the last V input, the V0 to V3 side being the slower. Its leakage is 3.0 to 3.6 pW at tt.

## Static cells

The glue of the macro and the trees of the completion logic are ordinary static CMOS gates on the same template. Every gate shares one poly column between its nmos and pmos, the output drains are joined on the middle gap track, and the input pads sit on the low or high gap track with the pin straight below or above them. Pins are Metal1 landings on the routing grid.

| cell | function | nmos W (um) | pmos W (um) | width (sites) | pins (column, track) |
|---|---|---|---|---|---|
| hv_inv_x1 | Y = ~A | 1.00 | 2.00 | 4 | A (2, 4), Y (1, 6) |
| hv_nand2_x1 | Y = ~(A & B) | 1.40 in series | 2.00 in parallel | 6 | A (2, 9), B (4, 3), Y (5, 3) |
| hv_nand4_x1 | Y = ~(A & B & C & D) | 1.40 in series, A at VSS | 2.00 in parallel | 10 | A (2, 9), B (4, 3), C (6, 9), D (8, 3), Y (9, 3) |
| hv_nor2_x1 | Y = ~(A \| B) | 1.00 in parallel | 2.40 in series, A at VDD | 6 | A (2, 9), B (4, 3), Y (5, 10) |
| hv_buf_x4 | Y = A | 1.00, then 4 x 1.00 | 2.00, then 4 x 2.00 | 12 | A (2, 9), Y (5, 3) |

A column is counted in sites from the cell's left edge (x = 0.48 um times the column) and a track in Metal1 pitches from its VSS edge (y = 0.42 um times the track). The series stacks take the full nmos band or the full pmos band, and the series node between them has no contact.

hv_buf_x4 drives the EVAL line of a tile. Its load is the foot and precharge gates of eight hvd_carry and eight hvd_sum and the EVAL pin of one hvd_and8_nora, 240 fF by the pin capacitances of the tt Liberty, and the line itself, about 47 um of Metal2 down the tile and eight 38 um Metal3 tracks, which we estimate at 40 fF until the tile is extracted. The output stage is four fingers of the inverter hv_inv_x1, whose gates are joined by a poly bar across the gap under the two output straps. The first stage is one hv_inv_x1, so the buffer's input is no heavier than an inverter's. Its Liberty tables run to 0.8 pF, four times the index of the other cells.

## hvs_addcell

The static start/C_valid adder cell of "Utilising Dynamic Logic for Low Power Consumption in Asynchronous Circuits", section 6, figure 11, and the slice of the static reference tile. S and CO are the sum and carry of A, B and CI. VO passes START where the bit generates or kills (A equals B) and the carry valid VI of the bit below where it propagates, so a chain of VO lines rises behind the carry. The paper's figure is not reproduced in its text, so the circuit below is our own, with the figure's function.

| pin | direction | function | place |
|---|---|---|---|
| A, B | input | operands | Metal1, under tracks A (column 46) and B (column 44) |
| CI | input | carry in | Metal2, carry in column C0I of hvd_carry |
| START | input | start of an addition, high until the result is taken | Metal1, under track EVAL (column 28) |
| VI | input | carry valid of the bit below | Metal2, carry in column C1I |
| S | output | A ^ B ^ CI | Metal1, under track S (column 19) |
| CO | output | majority of A, B and CI | Metal2, carry out column C0O |
| VO | output | START where A equals B, else VI | Metal2, carry out column C1O |
| VDD, VSS | supply | 3.3 V | Metal1 rails |

The ripple pins sit on the four carry columns of hvd_carry (Slice template, section Carry columns), CO and CI on the C0 pair and VO and VI on the C1 pair, so the tiler runs both chains as it runs the dual-rail carry. A, B, S and START land under the Metal3 tracks of the dynamic slice's A, B, S and EVAL.

| stage | function | nmos W (um) | pmos W (um) |
|---|---|---|---|
| k | NOR2 of A and B | 1.00 | 2.40 in series |
| P | AOI21, ~(A & B \| k), so A ^ B | 1.40 in series, 1.00 | 2.40 |
| X | inverter of P, so A equals B | 1.00 | 2.00 |
| u | NOR2 of X and CI | 1.00 | 2.40 in series |
| CO | NOR2 of k and u | 1.00 | 2.40 in series |
| SN | AOI21, ~(X & CI \| u) | 1.40 in series, 1.00 | 2.40 |
| S | inverter of SN | 1.00 | 2.00 |
| VN | AOI22, ~(X & START \| P & VI) | 1.40 in series | 2.40 |
| VO | inverter of VN | 1.00 | 2.00 |

The carry needs no inverter of CI. u is high only when the bit propagates and CI is low, and k only when it kills, so CO = ~(k \| u). The sum reuses u, since SN = ~(X & CI \| u) is the complement of P ^ CI. The cell holds 38 devices in 50 sites (24.00 um). k, X and P leave the half adder at the right end on three Metal1 lanes over the pmos straps, which are capped at two contacts for them, and cross each VDD strap on a short piece of Metal2.

## hv_tap

The tap cell ties the NWell to VDD and the substrate to VSS and holds no device. It is 1.92 um wide, so its NWell tie lies NW.e1 inside the well at either end of a row. Each tie fills its band with a column of contacts strapped to its rail. The substrate tie has its own pSD. pSD covers the upper half of the tap like any other cell, with a hole pSD.d1 wider than the NWell tie on every side. One hv_tap stands at each end of every row.

## hv_fill

The fill cell is one site (0.48 um) of the template alone: NWell, pSD, ThickGateOx, the Metal1 rails and the boundary, with no device and no other metal. Its LEF class is CORE SPACER, so the flow fills every gap of a row with it, one site at a time, and the wells, implants and thick oxide run unbroken from cell to cell.

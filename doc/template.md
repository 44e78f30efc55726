# Slice template

A slice is one row of hvSite holding one bit. Rows are stacked in y and every odd row is mirrored about the rail it shares with the row below, so the bit pitch equals the row height. VSS runs along the bottom edge of an unmirrored row and VDD along the top. The nmos devices sit in a band above VSS, the pmos devices in the NWell below VDD, and gate contacts and local Metal1 wiring use the gap between the two bands.

Every number below is computed by `heavyoxide/template.py` from the kit's rule values and routing pitches, and the cell generators draw with exactly these numbers. A test compares this table with the module. Heights are measured from the VSS edge of an unmirrored row.

## Numbers

| item | value (um) | set by |
|---|---|---|
| site hvSite width | 0.48 | Metal2 pitch |
| slice height and bit pitch | 5.88 | 14 Metal1 tracks of 0.42 |
| VDD and VSS rail width | 0.44 | chosen, centred on the row edges |
| nmos band bottom | 0.42 | half rail + M1.e + M1.c1 - Cnt.c |
| nmos band top | 1.82 | 1.40 um of nmos band |
| NWell bottom edge | 2.44 | nmos top + NW.d1 |
| NWell top edge | 6.08 | VDD edge + NW.e1 - band margin |
| pmos band bottom | 3.06 | NWell edge + NW.c1 |
| pmos band top | 5.46 | VDD edge - band margin |
| pSD bottom edge | 2.66 | pmos bottom - pSD.i1 |
| pSD top edge | 5.88 | VDD edge |
| gate length | 0.45 | the longer of Gat.a3 and Gat.a4 |
| keeper gate length | 0.58 | longest gate between two contact columns |
| gate contact track, low | 2.04 | nmos top + Cnt.e + half contact |
| gate contact track, middle | 2.44 | midway |
| gate contact track, high | 2.84 | pmos bottom - Cnt.e - half contact |
| Metal1 channel under the nmos, low | 0.52 | half rail + M1.e + half M1.a |
| Metal1 channel under the nmos, high | 0.86 | low channel + M1.a + M1.b |
| Metal1 channel over a free pmos band | 3.36 | first grid track M1.b above the high gap track |
| contact stack inset from the gap | 0.09 | a strap end M1.b clear of a wire on a gap track |
| hv_tap width | 1.92 | tie + 2 NW.e1, in whole sites |
| longest row between two taps | 37.92 | LU.a and LU.b from the tie in each tap, in whole sites |
| Metal4 strap width | 0.52 | two Metal4 pitches less Mn.e and Mn.a |

ThickGateOx covers each cell exactly to its boundary, so abutted cells merge into one region. pSD covers the full width of a cell from its bottom edge to the VDD edge, except in hv_tap, which has no pSD over its NWell tie and its own pSD around the substrate tie (pSD.c). NWell covers the full width of every cell.

## Columns

Gate columns and contact columns alternate on the Metal2 pitch, so the gate pitch is 0.96 um and every column lies on a routing track. The first column of a cell is at 0.48 um, which keeps active 0.33 um from the cell edge. A contact column holds its contacts on the track unless the diffusion narrows next to a keeper, where they move off the track (by 0.03 um in hvd_pch) to keep Cnt.c.

Contact stacks start 0.09 um from the diffusion edge that faces the gap and step away from it, so that a wire on the low or high gap track clears every strap whatever the device width. A contacted diffusion is therefore at least 0.32 um wide.

All nmos actives are held against the top of the nmos band and all pmos actives against the bottom of the pmos band, so that gates of different widths line up at the gap. Where two gates of a diffusion differ in width, the wide part stops Gat.d short of the narrow gate.

Gate contacts use three tracks in the gap. A gate of the nmos row alone takes the low track, a gate of the pmos row alone the high track, and a gate shared by both rows may take any of the three. A Metal1 wire can pass between a low and a high contact of the same column on the middle track. An nmos gate with no pmos gate above it may also carry its poly up to the high track or into the pmos band and be contacted there, so that wires in the gap pass over it.

A stack may cap its contact stacks at two. A 1.40 um stack then leaves the bottom of the nmos band free for two Metal1 channels at 0.52 and 0.86 um, which run under the whole stack and stop only at supply straps. Where a cell has no pmos over a stretch of columns, the pmos band above the gap is a further channel, at 3.36 um and higher. The central cells use these channels for the joins of their stack nodes, so the three gap tracks are left for the dynamic nodes and outputs.

`make diffusion` holds the built cells to these rules, because no check of signoff counts contacts. Every diffusion island must hold a gate or a contact. Every contact column must sit on the contact pitch, start 0.09 um from the gap and hold as many contacts as its diffusion allows, or exactly two on a capped stack. A column that fits three and lost its contact at the rail side looks like a capped stack and passes, which is a listed miss (signoff/pending, heavyoxide:check:contact_columns).

## Pins

Signal pins are Metal1 and each holds at least one landing of 0.21 by 0.29 um (a Via1 with V1.c on the sides and V1.c1 at the ends) centred on a point of the routing grid, that is at a multiple of 0.48 um in x and 0.42 um in y from the cell origin. The grid survives mirroring, because cell widths are whole sites and the row height is whole tracks. In a slice cell every pin lands at the height of its own Metal3 track (table below), so the tiler drops each track onto its pin with a via stack and no Metal2 run.

The carry pins of hvd_carry are Metal2 strips on four carry columns, each with one Via1 to the cell's Metal1 and long enough to reach its track.

## Tracks of a slice

Eleven of the fourteen Metal3 tracks carry the horizontal nets of a slice. The tiler drops them onto the cells' pins. Tracks at 0, 0.42 and 5.46 um are left free, the first for the supply via stacks. Track 1 (0.42 um) holds no net because a Metal1 landing there would lie closer than M1.b to the rail.

| net | y (um) |
|---|---|
| EVAL | 0.84 |
| B | 1.26 |
| B_N | 1.68 |
| S | 2.10 |
| V | 2.52 |
| A_N | 2.94 |
| A | 3.36 |
| C0S | 3.78 |
| C1S | 4.20 |
| C0V | 4.62 |
| C1V | 5.04 |

C0S and C1S are the carry in pair to hvd_sum, and C0V and C1V the carry out pair to hvd_cvalid.

## Carry columns

The carry runs through the tile on Metal2, from the carry out of bit i to the carry in of bit i+1, across the rail that the two rows share. It needs two columns per rail. With odd rows mirrored, the strap that enters a row arrives from the cell's VSS side in even rows and from its VDD side in odd rows, and the strap that leaves does the opposite. On a single column the strap out of one row therefore passes over the carry in pin of the same rail in every row of one of the two kinds, whatever the heights of the pins.

hvd_carry puts each rail's carry in and carry out on columns of their own:

| pin | column (um from the cell's left edge) | track |
|---|---|---|
| C0O | 0.48 | C0V |
| C0I | 5.76 | C0S |
| C1I | 9.60 | C1S |
| C1O | 14.88 | C1V |

In each row the tiler runs Metal2 from the carry out pin to the outgoing edge of the row, along the shared rail to the carry in column, and from the rail to the carry in pin of the next row. The two runs along a rail (0.48 to 5.76 um and 9.60 to 14.88 um) do not overlap. No other pin of hvd_carry lies on these columns and every slice pin lies on track 2 or higher, so a run along a rail stays at least 0.59 um from any other Metal2. The carry in and carry out tracks are dropped straight onto the same pins.

A tile hands its carry on at its top edge on the carry in columns, where the tile above takes it. The carry out of bit 7 therefore turns along the rail between bit 7 and the first completion row, and the two carry in columns (5.76 and 9.60 um from hvd_carry's edge) run up through both completion rows to the tile's edge. These two columns, not the carry out columns, are kept free of Metal2 in the completion rows and in the carry entry rows of adder32_dyn.

## Drops

A drop from a Metal3 track to a pin at the same height is a Via2 on a Metal2 island over the pin's Via1. The island is 0.27 by 0.54 um, long in y, which meets Mn.d (0.144 um2), keeps Mn.b to an island on the next column and 0.245 um to a carry strap beside it. Two pins of different nets on adjacent tracks of one column would need islands closer than Mn.b, so a slice cell never places them so. The Metal1 channels of a cell stop short of the columns of its lowest pins (EVAL at 0.84 um and B at 1.26 um), because a landing there comes within M1.b of a channel that runs beneath it.

## Taps and supplies

Every row of a tile or block has an hv_tap at each end, so no active lies more than 20 um (LU.a, LU.b) from a tie of its well. The ties sit 0.81 um inside the taps, so the cells between the two taps of a row may span at most 79 sites (37.92 um). The tiler must check this itself, because the kit's LU.b check flags only an active that lies wholly beyond 20 um, and so misses one that straddles the limit. Each tile has ten rows, so both of its outer edges carry VSS and tiles stack without mirroring. Two Metal4 straps of 0.52 um run vertically over each tap column, VSS at 0.48 um and VDD at 1.44 um from the tap's left edge, with via stacks onto the Metal1 rails.

## Changes from the plan

The kit's DRC and the rule table moved these numbers from the architecture's first template:

- The bands start 0.42 um from the rails instead of 0.50 um. This is the least margin that keeps a drain strap M1.e away from a rail, and it gives the pmos band 2.40 um instead of 2.24 um.
- NWell reaches 0.20 um beyond the VDD edge instead of 0.31 um. NW.c1 and NW.e1 need only that at a row that ends a block.
- ThickGateOx stops at the cell boundary instead of 0.40 um beyond it. Abutted cells merge anyway, and an overhang would put thick oxide into whatever lies beside a block. Gaps in a row must be filled with hv_fill, as NWell and pSD need too.
- Columns sit on the Metal2 pitch instead of the contacted minimum of 0.83 um, so that pins land on the routing grid without jogs.
- The keeper's gate length is 0.58 um, the longest that fits between two contact columns.
- A third Metal1 track runs through the gap between the two rows of gate contacts.
- hv_tap is 1.92 um wide, because its NWell tie must stay NW.e1 inside the NWell at the end of a row.
- hv_tap carries pSD over its whole width like every other cell, with a hole of pSD.d1 around its NWell tie. Without pSD in its upper half, a tap and a neighbour diagonal to it across the VDD rail met corner to corner in pSD, which the kit's deck reports as pSD.a and pSD.b.
- The carry uses four Metal2 columns instead of two, and the Metal3 tracks start at track 2 in a new order, so that every pin of the central cells lies under its track.
- Contact stacks of a stack may be capped to open the two channels under the nmos.

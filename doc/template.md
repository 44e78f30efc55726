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
| contact stack inset from the gap | 0.09 | a strap end M1.b clear of a wire on a gap track |
| hv_tap width | 1.92 | tie + 2 NW.e1, in whole sites |
| longest row between two taps | 37.92 | LU.a and LU.b from the tie in each tap, in whole sites |
| Metal4 strap width | 0.52 | two Metal4 pitches less Mn.e and Mn.a |

ThickGateOx covers each cell exactly to its boundary, so abutted cells merge into one region. pSD covers the full width of a cell from its bottom edge to the VDD edge, except in hv_tap, which has no pSD over its NWell tie and its own pSD around the substrate tie (pSD.c). NWell covers the full width of every cell.

## Columns

Gate columns and contact columns alternate on the Metal2 pitch, so the gate pitch is 0.96 um and every column lies on a routing track. The first column of a cell is at 0.48 um, which keeps active 0.33 um from the cell edge. A contact column holds its contacts on the track unless the diffusion narrows next to a keeper, where they move off the track (by 0.03 um in hvd_pch) to keep Cnt.c.

Contact stacks start 0.09 um from the diffusion edge that faces the gap and step away from it, so that a wire on the low or high gap track clears every strap whatever the device width. A contacted diffusion is therefore at least 0.32 um wide.

All nmos actives are held against the top of the nmos band and all pmos actives against the bottom of the pmos band, so that gates of different widths line up at the gap. Where two gates of a diffusion differ in width, the wide part stops Gat.d short of the narrow gate.

Gate contacts use three tracks in the gap. A gate of the nmos row alone takes the low track, a gate of the pmos row alone the high track, and a gate shared by both rows may take any of the three. A Metal1 wire can pass between a low and a high contact of the same column on the middle track.

## Pins

Signal pins are Metal1 and each holds at least one landing of 0.21 by 0.29 um (a Via1 with V1.c on the sides and V1.c1 at the ends) centred on a point of the routing grid, that is at a multiple of 0.48 um in x and 0.42 um in y from the cell origin. The grid survives mirroring, because cell widths are whole sites and the row height is whole tracks. The carry pins of hvd_carry will be on Metal2 in the carry column.

## Tracks of a slice

The carry column is two Metal2 tracks of hvd_carry, at 0.96 and 1.44 um from its left edge, for C0 and C1. They run vertically and the tiler joins bit i to bit i+1 across the shared rail.

Eleven of the fourteen Metal3 tracks carry the horizontal nets of a slice. The tiler drops them onto the cells' pins. Tracks at 0, 5.04 and 5.46 um are left free, the first for the supply via stacks.

| net | y (um) |
|---|---|
| A | 0.42 |
| A_N | 0.84 |
| B | 1.26 |
| B_N | 1.68 |
| S | 2.10 |
| EVAL | 2.52 |
| V | 2.94 |
| C0S | 3.36 |
| C1S | 3.78 |
| C0V | 4.20 |
| C1V | 4.62 |

C0S and C1S are the carry in pair to hvd_sum, and C0V and C1V the carry out pair to hvd_cvalid.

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

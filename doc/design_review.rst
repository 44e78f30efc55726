Design review
=============

The plan was reviewed before any design work, and again where later work changed it. Each row gives a case that failed on the plan, how serious it was, what was done about it and the test or run that covers it. "Pending" means that the covering test or run is not built yet, and the item stands in signoff/pending until it is.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With an environment that answers at once and A = B = 0xFFFFFFFF, the footed AND4 drops DONE and ACK about 0.9 ns after REQ falls, before any tile node has precharged. The next cycle starts on stale C1 rails and C_valid lines and acknowledges a wrong sum.
     - serious
     - BUSY, a static OR tree over the 32 C_valid lines. ACK comes from an hvd_celem_a (A = BUSY, plus input DONE) and EVAL from another (A = REQ, plus input BUSY inverted). The AND tree takes the tile EVAL lines, and the operands are held until ACK falls.
     - Pending: spec rows adder32_errors, with cycles that withdraw REQ early, and precharge_margin at every corner.
   * - 2
     - A tile of eight slices and one completion row has VSS on one edge and VDD on the other. Stacked unmirrored, its neighbour's nmos sits 0.19 um from its NWell (NW.d1 is 0.62 um), and the completion row had no tap.
     - serious
     - Ten rows per tile and an even row count in every block, so both edges carry VSS. An hv_tap at both ends of every row. The Metal2 carry column stays clear over the completion rows.
     - The ten-row rule is in Slice template, section Taps and supplies. Pending: signoff drc and lvs of tile8_dyn and adder32_dyn.
   * - 3
     - 5 by 5 setup and hold tables for nine held inputs need about 28,000 runs, 34 minutes on two cores, and a 200 ns time-out adds about 20 minutes to the C0 fault. CI would overrun 60 minutes.
     - serious
     - 3 by 3 constraint tables, one ngspice process per table, a 20 ns tile time-out and 80 ns for the macro. The plan is set again from the measured time of each CI step.
     - The CI step times in Results, from the first landing on. Pending: the characteriser and the benches, which hold most of the budget.
   * - 4
     - Realistic sizes switch about 71 fF per bit, so an addition takes 20 to 33 pJ against the 13 pJ first planned. A hand check against 13 pJ would have failed a correct bench.
     - serious
     - A budget of about 30 pJ per addition at tt, from the device sizes. The energy bench is checked against the switched capacitance summed from the extracted netlist.
     - Pending: the energy cross-check test of the bench.
   * - 5
     - After the C0 strap is cut, C0I of bit 4 drives only gates. ngspice leaves it at 0.3 to 0.8 V, near the hv threshold, and a weak keeper at ff and 125 C can then give a slow or false C0 instead of a time-out.
     - minor
     - rshunt=1e12 in the tile deck that cuts the net, so the cut net rests at 0 V. It was first set in every simulation, which row 44 undid. The same fault has a second entry on tile8_errors.
     - Pending: the two fault entries and the tile deck, with the tiler.
   * - 6
     - The block LEF was to carry pins on Metal2 and Metal3 and OBS elsewhere, so VDD and VSS, which exist only as Metal1 rails, had no pin.
     - minor
     - Vertical Metal4 straps over the tap columns with via stacks onto the rails, carrying the VDD and VSS pins.
     - Strap width and places are in Slice template, section Taps and supplies. Pending: signoff lef of the blocks.
   * - 7
     - Wires may not end on a row cell's side, so the tiler draws every link. A row needs eleven horizontal nets and only five Metal3 tracks were planned.
     - minor
     - Eleven of the fourteen Metal3 tracks are allotted.
     - The track table in Slice template, section Tracks of a slice. Pending: signoff drc and lvs of tile8_dyn.

Second review of the plan
-------------------------

These cases were found by reading the plan and the specification. The blocks they concern are not built yet, so none could be simulated. Each held on the plan as written, and its rule is now part of the block description in Tiles and macro.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 8
     - The port table promised S and CO while ACK is high. With A = 1 and B = 2, REQ falls after ACK rises, EVAL falls and S precharges to 0 about 1 ns before ACK falls. A receiver that samples while ACK is high, or on ACK falling, stores 0 instead of 3.
     - serious
     - S and CO are valid from ACK rising until REQ falls, and the receiver must capture them before it lowers REQ. The adder32 bench checks S from ACK rising up to REQ falling.
     - Pending: the adder32 bench and the datasheet.
   * - 9
     - DONE of the static blocks is an AND of the VO lines and falls with the first of them. After A = 0xFFFFFFFF and B = 0, the upper VO lines are still high when START rises for A = 0xFFFF8000 and B = 0x00008000, so DONE rises after about 1 ns while the carry from bit 15 needs about 4 ns, and S[31:16] is wrong.
     - serious
     - An OR tree over every VO line and an hvd_celem_a, as in the dynamic macro, so that DONE falls only when every VO is low. adder32_static is no longer built (architecture, Tiles and macro), so tile8_static is benched with immediate handshakes and the 8-bit pair A = 0xFF, B = 0 followed by A = 0xF8, B = 0x08 (Tiles and macro, section tile8_static).
     - Pending: tile8_static and its bench, spec tile8_static_errors; heavyoxide:case:static_done.
   * - 10
     - S leaves the macro straight from the output inverter of hvd_sum and completion does not observe it. The slack from the last carry to ACK is about 1.2 ns, which about 300 fF on S uses up at 4 to 5 ps/fF. A bench with light loads passes sum_margin while a long result bus fails it.
     - serious
     - A maximum load for S and CO is stated in the datasheet, and sum_margin is measured at every corner with S and CO at that load and ACK unloaded.
     - Pending: the adder32 bench at the stated load, and the datasheet.

Review of the drawn template
----------------------------

The first cells changed the template. Its changes are listed in Slice template, section Changes from the plan. A second review worked cases against them by reading and by kit DRC runs on rows, mirrored row pairs, gaps and block edges built from hv_tap and hvd_pch.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - The template allowed about 40 um of cells between the two taps of a row. The ties lie 0.81 um inside the taps, so at 39.36 um an active in the middle of the row is 20.49 um from both ties. The deck reported LU.a there but not LU.b, because its LU.b rule only flags an N+ active that does not reach the grown tie region at all.
     - serious
     - The longest row between two taps is 79 sites (37.92 um), computed from LU.a and LU.b. The tiler must check it itself.
     - A template test that one site more puts the middle of the row out of reach. Pending: the tiler's own check.
   * - 12
     - A contact stack centred in its diffusion leaves the end of its strap a width-dependent distance from the gate gap. A wire on the low or high gap track across a 1.32 um nmos or a 1.00 um pmos contact column was 0.16 and 0.17 um from the strap, under M1.b.
     - minor
     - Contact stacks start 0.09 um from the diffusion edge at the gap, so every strap clears a wire on a gap track by M1.b. A contacted diffusion is at least 0.32 um wide.
     - A layout test over every width from 0.32 um to the band height in both rows, and one just too narrow.
   * - 13
     - Nothing kept other cells away from a block. A 1.2 V kit cell resting on a block's VSS edge failed pSD.j1, with its VDD edge 0.42 um from it failed NW.d1 and shorted the rails, and at a row end 1.44 um apart it still left less than the 1.80 um of PWell that NW.b1 asks for.
     - minor
     - The block LEF will carry a halo, set by kit DRC runs when the tiler is built. The rule is in Tiles and macro.
     - Pending: the block LEF and its halo.
   * - 14
     - A pin landing on the first or last Metal1 track inside a row lies 0.055 um from a rail.
     - minor
     - Landings are refused closer than M1.b to a rail, which keeps them on tracks 2 to 12.
     - A layout test of tracks 1, 2, 12 and 13.
   * - 15
     - A gate contact pad alone, or with a landing placed straight on it, is under the least Metal1 area of M1.d.
     - minor
     - Every cell is checked for Metal1 pieces under M1.d when it is written, and fails the build with their places.
     - A layout test with a lone pad, and one with a pad and its pin wire.

Points that the review checked and found holding: every abutment flip of hv_tap and hvd_pch, rows mirrored about VDD and VSS, ragged row ends, the well and implant edges at the tap, the third Metal1 track, the keeper's gate length, the pin grid after mirroring, the strap to rail space, thick oxide at the outer rows of a block, and the tap and strap widths. A gap of one or two sites in a row fails NW.b, TGO.e or NW.c1, which agrees with the rule that gaps are filled with hv_fill.

Central cells and the carry columns
-----------------------------------

Drawing hvd_carry showed that the plan's carry column could not be joined across mirrored rows, and the slice template was changed (Slice template, sections Carry columns and Drops). A fresh reviewer, given only the specification, the plan and the template note, then worked cases through the change: even and mirrored rows, the runs along VSS and VDD rails, tile stacking, the drops, the latch-up span, routing by OpenROAD and the C0 cut fault. The abutment check of signoff found the last row.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 16
     - One Metal2 column per carry rail. In an even row the carry in pin must lie below the carry out pin so that the strap from the row below and the strap to the row above do not meet, and in a mirrored row it must lie above it. No pair of heights serves both, so the strap out of a row always passes over the carry in pin of the same rail, and Metal2 pins there would short.
     - serious
     - Four columns in hvd_carry (C0O 0.48, C0I 5.76, C1I 9.60, C1O 14.88 um). The tiler runs the carry along the shared rail from the carry out column to the carry in column.
     - Cell tests of the four columns, of the runs along a rail and of the column table in Slice template. Pending: the tiler and signoff drc and lvs of tile8_dyn.
   * - 17
     - The carry between tiles was not defined. Bit 7 is a mirrored row, so its carry out leaves on column 0.48 at the rail to the completion rows, while the tile above takes its carry in on column 5.76. A join along the tile edge would stick out 0.10 um past both blocks.
     - serious
     - The carry of bit 7 turns along the rail to the first completion row, and the carry in columns run up through both completion rows to the tile edge, so every tile hands its carry on where the next one takes it. Those two columns are kept free of Metal2 in the completion rows and in the carry entry rows of adder32_dyn.
     - Pending: a tiler test that the carry ports at the top and bottom edges of tile8_dyn have the same x, and signoff drc and lvs of adder32_dyn.
   * - 18
     - The lowest pins meet the Metal1 channels. A landing for B at 1.26 um drawn as the end of a vertical wire comes 0.175 um from a channel at 0.86 um beneath it, and one for EVAL at 0.84 um overlaps that channel.
     - minor
     - The channels of a cell stop short of the columns of its EVAL and B pins, which hvd_carry and hvd_sum already do.
     - signoff drc of hvd_carry and hvd_sum.
   * - 19
     - A drop is a Metal2 island, which Mn.d makes at least 0.144 um2. A square island next to a carry strap is 0.19 um from it, and two islands of different nets on adjacent tracks of one column overlap.
     - minor
     - Islands of 0.27 by 0.54 um, and no two pins of a slice cell on one column.
     - A cell test that the pins of each slice cell hold distinct columns. Pending: the tiler's unit test of the drop geometry and signoff drc of tile8_dyn.
   * - 20
     - hv_tap had no pSD in its upper half. With a tap at the right of a cell in one row and at the left of another cell in the mirrored row above, at the same x, the two cells' pSD met corner to corner across the VDD rail (pSD.a and pSD.b in the kit's deck).
     - minor
     - hv_tap carries pSD over its whole width, with a hole of pSD.d1 around its NWell tie.
     - signoff abutment, rows of 5.88 um.
   * - 21
     - The C0 cut fault was planned as a cut of one strap above bit 3, which no longer exists as one piece. The path from bit 3 to bit 4 is now column 0.48 in bit 3, the run along the rail and column 5.76 in bit 4.
     - minor
     - The fault cuts one of the three pieces. Any one leaves bit 4's C0I holding only gates, which rshunt pulls to 0 V.
     - Pending: the fault entries on tile8_timeouts and tile8_errors.

Points that the reviewer checked and found holding: the argument of row 16 itself, the runs along a rail clear of the next row's pins, of the neighbouring cells and of the tap via stacks, landings on the 0.42 um grid in mirrored rows, OpenROAD's access to the Metal2 carry pins, and the latch-up span. The span holds with no margin: hvd_sum (30 sites), hvd_carry (32), an hvd_cvalid of 8 sites and a channel of 9 sites make exactly 79 sites between the taps. One site more needs a third hv_tap.

Characterisation and the C-element
----------------------------------

The characteriser and hvd_celem_a were built as the plan describes them, so no plan review was held. These cases came up in their first runs against signoff's liberty and arcs checks, in the characteriser's own tests and in probes of the drawn circuits.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 22
     - The capacitance of a rail-pair input measured with its partner switching the other way, and in evaluate, where A rising with A_N still high turns on both stacks. hvd_carry's A came out at 8.2 fF against 3.9 to 5.9 fF in signoff's runs.
     - serious
     - A pin switches alone for its capacitance, and the pin of a pair only while EVAL is low.
     - signoff arcs, capacitance of hvd_carry and hvd_sum at three corners.
   * - 23
     - One side state per arc, chosen at the middle of the table. The states cross over. For the precharge of hvd_carry at ss the chosen state was 3.8 % faster at 200 fF than the slowest, and a choice over the middle and the corners instead left the carry in of hvd_carry at ff 55 % fast at 0.6 ns and 2 fF.
     - serious
     - Every state that is somewhere slower than the others by more than 0.5 % at the middle or a corner is simulated over the whole grid, and each table point comes from the slowest state there.
     - signoff arcs, delays of hvd_carry. Characteriser tests of the per-point choice and of dropping a state.
   * - 24
     - A slow input ramp is overtaken by a domino output, whose 50 % crossing then comes first. The characteriser searched for the output crossing after the input's and failed at 1.5 ns of slew.
     - minor
     - Both crossings are taken after the start of the input ramp, and a delay may be negative.
     - A characteriser test of a negative delay.
   * - 25
     - $setup and $hold take no negative limit (IEEE 1364), but the hold of A falling in hvd_pch never fails within its search and the setup of A falling is negative over its table.
     - minor
     - A negative limit is raised to zero in the Verilog model, and a check whose whole table is negative is left out with a comment. Liberty keeps the measured values. Each data pin also gets a $nochange over the whole of evaluate, whose offsets may be negative and carry the measured setup and hold.
     - Tests of the specify writer. signoff does not judge $nochange.
   * - 26
     - The setup and hold of a footed cell are not simulated by signoff, because with precharge = "!EVAL" no allowed sequence moves a data input while EVAL is high.
     - minor
     - Our own pass criterion (quiet outputs below 10 % of VDD, evaluation within 1.1 times the early-data delay, outputs precharged at the end), with tests on made-up waveforms at both sides of each threshold.
     - Characteriser tests. The constraints are not compared with a second simulation.

Routed block
------------

The hvSite platform and hv_demo were built as the plan and its issue describe them, so no plan review was held. These cases came up in the first flow runs and in reading the kit's rules against the flow's results.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 27
     - A core origin at 10.08 um in y, on both track grids but not on whole rows. The floorplan moved it to 11.76 um (IFP-0028) and made seven rows instead of eight.
     - minor
     - The die and core of hv_demo lie on whole sites in x and on whole rows and tracks in y.
     - A test of the design's die and core against the template.
   * - 28
     - The library has no buffer, tie cell or antenna diode. Repair in the floorplan, timing-driven placement, repair_design and CTS stopped at once (RSZ-0022, RSZ-0110).
     - serious
     - The platform leaves those steps out and routes the netlist as written. no_buffer.tcl stops any design that has a clock, so none is routed without its tree.
     - signoff/pending until hv_buf_x4 is drawn.
   * - 29
     - The flow looks for the layer map beside the KLayout technology only for its own platforms, so the GDS merge of the first run failed to find sg13g2.map.
     - minor
     - flow/run.sh copies the kit's technology file with the map's path made absolute.
     - The flow in CI, and signoff's routed drc and lvs of the merged GDS.
   * - 30
     - The kit's LU.b flags only an active that lies wholly beyond 20 um of a tie, so a clean DRC of the routed block does not show that its taps keep the template's span.
     - serious
     - heavyoxide.taps reads the routed DEF: every row starts and ends with hv_tap and no two taps of a row are more than 37.92 um apart.
     - Tests at the span and one site past it, in both orders of two unequal gaps, and on a DEF without units, rows, components or a placed tap.
   * - 31
     - signoff's routed lvs compares the GDS with the database, so a miswired netlist routes and passes.
     - serious
     - A bench of 1,540 cases on the written and the routed netlist, with expected values from the operands' sum.
     - The [[fault]] demo_sum_rails (carry rails of bit 2 swapped at its hvd_sum), and the bench's tests.
   * - 32
     - The Liberty has no max_capacitance or max_transition, so the flow's counts of slew, capacitance and fanout violations are zero against no limit.
     - minor
     - Not mended in this issue.
     - signoff/pending.
   * - 33
     - The plan's routed block is an 8-bit adder with its controller and the static cells; the cells for completion, buffering and the static reference are not drawn yet.
     - minor
     - hv_demo is a 4-bit adder with the controller that the drawn cells allow. Each later cell issue adds its cell to it.
     - signoff's routed check, whose items name every row cell not yet in the block.

Keeper and charge-sharing benches
---------------------------------

The two benches were built as the plan and the issue describe them, so no plan review was held. These cases came up in their first runs on the extracted cells.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 34
     - With every input low, each pull-down stack has all its devices off, which leaks the least. A legal vector that holds a node with some of its stack on leaks more.
     - minor
     - The keeper deck runs every legal vector that holds a node, and the vector with every input low as well.
     - The keeper bench. A test that every vector holds a node and that the all-low vector is among them.
   * - 35
     - A shorter share list, with only first cycles that have no carry in, was expected to hold the worst pair for every second vector. It missed it for 13 of 23 held outputs at tt, by up to 0.19 points of VDD, in hvd_sum.
     - minor
     - Every legal first vector runs before every second vector that holds a node (242 instances).
     - The share bench.
   * - 36
     - The plan's keeper at a tenth of the weakest pull-down, as a stack of two devices. With the keepers 1.16 um long, the two worst share pairs at ss glitched 12.4 % and 11.7 %, past the limit of 10 %.
     - serious
     - One keeper device stays, at a fifth of the pull-down. The keeper bench shows no need of a weaker one.
     - The share bench at ss (9.16 % with one device).
   * - 37
     - The keeper contact fault leaves the keeper gate floating. With rshunt the gate rested at 0 V, so the keeper was always on and held x. Without it ngspice finds no operating point and its transient start leaves the gate at 2.6 to 3.2 V, where the keeper still holds x. The net names of a cell that fails lvs are lost as well. keeper_hold cannot see this fault.
     - minor
     - A second keeper fault removes the keeper from layout and schematic alike, and keeper_hold catches it at ff. The hold entry of the contact fault stays as a listed miss.
     - signoff faults (keeper_removed), and signoff/pending (keeper_contact_hold).
   * - 38
     - Charge sharing at ss leaves 0.84 points below the limit at a 2 fF load. x1 of hvd_carry falls by 43 % of VDD when the carry in joins it to t and rb, which the first cycle left at 0 V.
     - serious
     - Met, not widened. A precharge device on t, or more capacitance on x1, would widen the margin at a cost in area and speed. A cell that reuses the carry cell's topology must be added to the share bench.
     - The share bench at every corner.

Later review of the plan
------------------------

A later review of the plan, before the tiles, found these five cases. They are carried here with the state of each fix.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 39
     - An early withdrawal re-arms the evaluate element before BUSY rises. With A = B = 1 and CI = 0 at tt, REQ rises at 0 ns, the carries at about 0.7 ns and BUSY at about 1.8 ns. REQ falls at 0.8 ns and rises again at 0.9 ns with A = B = 0. The 0.1 ns runt dies in the EVAL buffers, bit 0 holds C1O and raises C0O too, and ACK rises over S = 2.
     - serious
     - A withdrawal rule, stated in the datasheet: REQ stays low and the operands are held for t_withdraw, which is EVAL rising at the tiles to BUSY rising at ss, plus one precharge. The macro bench sweeps the withdrawal instant and scores withdrawn cycles for errors only.
     - Pending: adder32_errors with swept withdrawals at every corner (the adder32 bench and adder32_dyn are not built).
   * - 40
     - The tile and macro benches cannot fit the CI budget. A 400-inverter chain costs 0.9 to 1.8 ms per device per simulated ns. adder32_dyn needs 16 to 31 CPU minutes, the tiles 7 to 14, and the two C0 fault entries up to 28, against 10 planned.
     - serious
     - Decks split so that both cores stay busy, a faulted run stops at its first time-out, and the cost per device and ns measured on tile8_dyn before the macro bench is written. Benches get 30 of the 60 minutes. The share bench of this issue already takes about 250 s per corner on one core (Keeper and charge-sharing benches, section Cost).
     - CI step times in Results, from each landing. Pending: the tile8 and adder32 benches.
   * - 41
     - The area budget was about 45 % low. With gate and contact columns alternating at 0.96 um, a slice is at least 37.9 um wide and adder32_dyn at least about 9,400 um2.
     - minor
     - Area carried from the gate-column count. A third hv_tap goes in wherever the cells between two taps outgrow 79 sites. As drawn, hvd_sum is 14.40 um, hvd_carry 15.36 um and hvd_cvalid 3.84 um.
     - heavyoxide.taps on the routed block. Pending: the tiler's own row-span check and signoff drc of the tiles.
   * - 42
     - The C0 fault's entry on tile8_errors can never fail. With rshunt, the cut C0I of bit 4 rests at 0 V, so S is wrong only in cycles whose carry into bit 4 is 0, which are exactly the cycles that time out. A bench that scores only completed cycles keeps tile8.errors at 0.
     - minor
     - A timed-out cycle is scored at its time-out, and a wrong S or carry out there counts as an error.
     - Pending: the [[fault]] entry on tile8_errors (the tiler and the tile8 bench are not built).
   * - 43
     - The p-stage keeper of hvd_and8_nora slows it by about 40 %. The narrowest nmos keeper (0.32 by 0.58 um) against two 2.4 um pmos in series, with 10 fF on Y, makes Y rise in 360 ps instead of 256 ps at ss, 243 instead of 177 at tt and 171 instead of 125 at ff.
     - minor
     - A stacked nmos keeper on the p-node, and a keeper ratio and slowdown printed for every dynamic cell.
     - The share bench prints the largest keeper ratio and slowdown of the drawn dynamic cells, with a hand check of the slowdown from the currents of hvd_pch. The keeper of Y in hvd_and8_nora is a stack of three (Cells, section hvd_and8_nora).

Leakage and the shunt
---------------------

A measurement of the Liberty against the devices, after the completion cells began to land, found one more fault of the plan (finding 13 of the shared design review). It was repaired before any further cell was characterised. The same review drew random layout faults on copies of the drawn cells, and two kinds passed every check (rows 45 and 46).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 44
     - hvd_cvalid extracted, tt, 25 C, with rshunt=1e12 in every simulation: leakage 186, 153 and 154 pW in the states (C0, C1) = (0, 0), (1, 0) and (1, 1), against 1.19, 0.64 and 0.70 pW without it. The Liberty gave 190 pW for the cell and signoff's leakage check agreed, because it simulated with the same shunt. At 125 C the shunt also pulls the predischarged p-node of hvd_and8_nora towards ground, against the direction of its failure.
     - serious
     - No simulation sets rshunt: not the signoff configuration, the characteriser, the bench decks, the hand decks or the study decks. Every cell was characterised again. Without the shunt a stack node that no device reaches starts where leakage holds it, which at ff and -40 C halves the capacitance of B in hvd_carry against a discharged stack. Each capacitance is now simulated from both starts: the nominal figure comes from the operating point, as signoff simulates it, and a capacitance range spans both.
     - The test of the leakage of hvd_cvalid with both inputs low against the off currents of MN0, MN1 and MPOUT (1.19 pW, within a factor of 2), which fails on the 186 pW of the shunted Liberty, and signoff's arcs check of leakage at every corner.
   * - 45
     - Deleting one contact of a column of two or more (hvd_celem_a at (4.32, 1.65), hvd_carry at (9.12, 1.31) and (14.88, 3.57)) passed every check, because no check counts contacts, so a column could lose its redundancy unseen.
     - minor
     - The diffusion check (make diffusion) looks at every contact column of the built cells: contacts on the contact pitch, the first contact_inset from the gate gap, and as many as fit, or two on a stack whose column is capped. A column that fits three and loses its contact at the rail side still reads as a capped stack, which is a listed miss.
     - tests/test_diffusion.py, with the three deletions on copies of the built cells. Pending: heavyoxide:check:contact_columns for the listed miss.
   * - 46
     - A copy of the Activ piece of hvd_pch at (2.25, 0.42) to (2.655, 1.82), shifted 0.48 um left, leaves a diffusion island with no gate and no contact, which passed every check.
     - minor
     - The diffusion check (make diffusion) requires every diffusion island of the built cells to hold a gate or a contact.
     - tests/test_diffusion.py, with that copy on a copy of the built hvd_pch.


NORA completion gate
--------------------

hvd_and8_nora was drawn after the later review of the plan. Its p-stage carries finding 15 of the shared design review, and building it found two faults of the benches and the characteriser (rows 48 and 49).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 47
     - The p-stage of hvd_and8_nora shares charge onto its own output. After a completed cycle the node m between the two series pmos rests near VDD, because nothing discharges it. In the next evaluate nibble B, whose pmos MPB sits next to Y, completes while nibble A waits, and m shares about 2.5 fF onto about 5 fF at Y, which rises to about a third of VDD against the locked 10 %.
     - serious
     - MDISM predischarges m with Y while EVAL is low, so both start every evaluate at 0 V. The share list of the cell holds that pair by name (a completed cycle, then V4 to V7 high with V0 to V3 low).
     - charge_share on hvd_and8_nora at every corner, with the pair in the stated list: Y rises by 0.30, 0.42 and 0.23 % of VDD at tt, ss and ff. study/and8_series_node.sh runs the pair on the extracted cell without MDISM, where Y rises by about 3 % at every corner, short of the estimate, so charge_share would not catch the missing predischarge (Cells, section hvd_and8_nora).
   * - 48
     - A share or keeper deck printed a stale figure where a measure failed. Every instance reused the vectors glitch, droop, hold, ratio and slowdown, so a failed measure left the previous instance's value in place, and the post step read it as a number.
     - serious
     - Every computed figure has a name of its own per instance, so a failed measure prints an empty value and the post step fails.
     - tests/test_benches.py, a deck whose probe names a net that the instance lacks.
   * - 49
     - The characteriser measured the EVAL fall arcs from an output that had not finished rising. Its set-up steps were a fixed 3 ns, and at ss the output of hvd_and8_nora reached 1.9 to 2.6 V on 200 fF before EVAL fell. The other domino cells were short of VDD there too, so their EVAL fall delays on 200 fF at ss were up to 9 % low and their fall energies up to 41 % high.
     - minor
     - Each set-up step waits 3 ns plus 40 ns per pF of load, and an arc fails if its output is not within 10 % of VDD of its starting level at the measured edge.
     - tests/test_characterize.py, an arc with the output at 89 % and 91 % of VDD at the edge. The changed figures are in Results, section What the set-up step moved.

CI budget
---------

The CI-budget work order measured the cost of every step on two cores and projected it over the whole library of the plan (Results, sections CI cost and CI budget). Finding 16 of the shared design review is its row 50. Row 51 was found while measuring a shorter share deck.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 50
     - The CI-budget work order could not reach 60 minutes on two cores with its candidates. At the shared review CI took 2,213 s with eight leaf cells. The adder32 bench, the tile benches and a second random-operand bench for the macro table overran the rest even with the searches and the share deck cut by 550 s, and the KLayout LVS deck and the pex vectors were not in the projection.
     - serious
     - One set of adder32_dyn decks serves the locked rows and the macro table, with constant and idle segments appended, and the projection holds the KLayout LVS deck and the pex vectors. Of the candidates, the share deck's shorter cycles were kept (5 % of its CPU, no judged figure moved). Bracketed constraint searches, fewer processes and settle steps that wait only where the output moves were measured or replayed and not kept, and a share rule for hvd_and8_nora can't be shown at ss and ff within reach. The projection does not fit two cores in 60 minutes, nor in 110, and on eight cores it lies at the 60. The overrun is on signoff/pending.
     - The projection in Results, section CI budget, from the two-core run of e527edc (71.3 minutes for the nine drawn cells): 166 minutes on two cores and 58 to 64 on eight for the whole library, each line scaled from a measured figure. Pending: heavyoxide:budget:ci.
   * - 51
     - The share deck moves the operands 3 ns before EVAL rises. Their edges kick the discharged stack nodes of hvd_carry below ground, and leakage takes ns to pull them back, so with the operands 1.5 ns ahead the worst glitch of x1 at ss is 10.09 % of VDD, past charge_share's 10 %, against 9.16 % at 3 ns. In the macro the operands may move until REQ rises, and EVAL follows REQ within the controller's delay.
     - serious
     - None yet. The macro's datasheet must state an operand set-up before REQ at which charge_share holds, and the share deck must run at it.
     - Pending: heavyoxide:case:share_data_setup, with study/share_setup.sh.

Share classes and deck pieces
-----------------------------

The plan's budget review replaced hvd_and8_nora's stated share list with one pair per class, checked outside CI, and capped every bench run at 300 CPU s at ss. Findings 22 to 24 of the shared design review are rows 52 to 54. Row 55 was found by the first run of the class check.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 52
     - The class check could keep a pair over the limit out of CI. A drawn pair at 10.04 % of VDD against a listed pair at 9.95 % beats it by 0.09 points, under a tolerance of 0.1 points, so charge_share goes on passing. A pair past the tolerance only became a listed miss and never joined CI, and a uniform draw of 2,000 of the 65,280 pairs gives the 32 worst pairs about one draw between them.
     - serious
     - 25 pairs are drawn from every class of xa and xb, with a generator seeded by the seed and the class. Every drawn pair that beats its class's listed pair, by any amount, is written to benches/hvd_and8_nora_drawn.txt and joins the share list, so charge_share judges it at every corner.
     - tests/test_benches.py, a drawn pair 0.001 points above its listed pair (joins) and one 0.001 points below (does not), and the worst drawn pair picked in either order. The class check run at ss and charge_share at every corner (Keeper and charge-sharing benches, section hvd_and8_nora).
   * - 53
     - Splitting a tile or macro deck by vector range could drop a two-cycle case. A cut right after a withdrawn cycle starts the next piece from a clean precharge, so the cycle that meets new operands t_withdraw later is never simulated, and every piece's first cycle misstates the charge left on the stack nodes in the constant-data case.
     - minor
     - A tile or macro deck is cut only after a completed cycle, a withdrawn cycle stays with the one after it, and each piece starts with an unscored warm-up cycle on the previous operands. The keeper and share pieces are cut between instances, and each instance runs both of its cycles inside one piece.
     - tests/test_benches.py, every instance numbered once across the pieces of each bench. Pending: the tile8 and adder32 benches.
   * - 54
     - With the C0 strap cut, about one random cycle in four waits out the 20 ns time-out, so a faulted piece of the tile deck could run for 400 to 500 CPU s at ss, past the cap of 300.
     - minor
     - None. A faulted run stops at its first time-out, so it never runs longer than its clean piece, and the cap names faulted runs.
     - Pending: heavyoxide:fault:c0_cut, whose tile bench must stop at the first time-out.
   * - 55
     - The class list did not shrink hvd_and8_nora's share list. The plan expected about 200 pairs, but a listed pair with the stack's other gates low is rarely the worst of its class. In the class check at ss, a drawn pair beat the listed pair in 122 of the 160 classes, by up to 0.674 points of VDD, and 966 drawn pairs joined the list. The largest excesses are in classes with no device conducting from the foot, where a first vector with the upper devices high joins stack nodes that the class counts as untouched.
     - minor
     - None in this work order. Every pair that beat its class stays in the list, as row 52 requires, so the list holds 1,085 pairs, and the share bench's cost is measured with them (Keeper and charge-sharing benches, section Cost). The largest figure of any drawn pair, 5.75 % of VDD, is far from charge_share's 10 %.
     - The class check run at ss and charge_share at every corner. The CI budget carries the measured cost: heavyoxide:budget:ci.

CI on eight and two cores
-------------------------

The plan's budget review found that two cores cannot hold the whole library within the specification's 60 minutes, and that the rule for the benches' time step compared figures that cannot move. Findings 20 and 21 of the shared design review are rows 56 and 57.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 56
     - A two-core machine cannot land the whole library. About 14,500 CPU s with about 350 s of serial steps is about 125 minutes on two cores, past the specification's 60 minutes and past the 120 minutes at which the CI runner stops a run, so signoff's report is never written. The characterisation of the 15 cells and signoff's checks of them alone take about 100 minutes of two cores.
     - serious
     - None that keeps the specification's checks. The project needs eight-core machines and targets 45 minutes there. The two-core time is measured at each budget review and stays a listed miss with its figure. Every change that cuts CPU without dropping coverage is taken: the share classes and deck pieces, and no adder32_static.
     - The CI runs of the CI-budget work order on eight and on two cores and the projection for the revised plan (Results, sections CI wall time and CI budget). Pending: heavyoxide:budget:ci, with both measured times and the projection.
   * - 57
     - The rule for the benches' time step compared figures that cannot move. tile8.errors and tile8.timeouts stay 0 at a 100 ps step, so the rule accepts any step, and that step then sets sum_margin and precharge_margin against their 100 ps limits; 1 % of a 5 ns cycle is 50 ps.
     - serious
     - The step is the largest at which the worst and best cycle, sum_margin, precharge_margin and t_withdraw stay within 5 ps, and the tt energy within 1 % of a deck at 5 ps, at ss and at ff.
     - Pending: the step study of the tile bench, heavyoxide:check:bench_step, which the tile8 bench's work order runs before the step is set.

# Keeper and charge-sharing benches

Two benches hold the dynamic cells to the locked rows keeper_hold and charge_share. `heavyoxide/benches.py` writes each as deck pieces (`make benches`, committed as benches/keeper_CELL_N.sp and benches/share_CELL_N.sp). At every corner signoff runs `python3 -m heavyoxide.benches run BENCH`, which runs every committed piece of the bench on signoff's extracted cells and models and prints the worst figures over all of them. Each piece places one instance of a dynamic cell per input vector, all side by side in one transient. Every output load is 2 fF, the smallest load of the Liberty tables, where a glitch is the sharpest.

| cell | dynamic node behind each output |
|---|---|
| hvd_pch | x behind Y |
| hvd_carry | x0 behind C0O, x1 behind C1O |
| hvd_sum | x behind S |
| hvd_and4_domino | x behind Y |
| hvd_and8_nora | xa and xb, which drive the p-stage directly, and Y, the p-dynamic node itself |

Each node has a sense. The x nodes of the domino cells, and xa and xb of hvd_and8_nora, are precharged high and fail by falling. Y of hvd_and8_nora is predischarged low and fails by rising, so its hold, glitch and droop are measured upward from 0 V. xa and xb have no output inverter, because they are the outputs of their n-stages, and their own fall counts as the stage output's glitch in the out figures.

## Deck pieces

Each piece holds one cell, and a cell's list is cut into ranges of at most 4,000 transistors (PIECE_DEVICES). Every instance keeps its own number across the pieces of a bench, so each figure keeps one name, and each instance runs both of its cycles inside its piece, so a cut between instances loses no case. The keeper bench has one piece per cell. The share bench has one piece for each domino cell and nine for hvd_and8_nora, whose copies with and without keeper follow its pairs.

The run command gives each piece a folder of its own under signoff's run folder, with a deck that includes signoff's header (models, corner, temperature, vdd) and its netlist of the extracted cells ahead of the piece. It runs the pieces side by side, on half of the machine's cores at a time, because signoff runs the three corners of a bench at once. A piece that exits with an error, or whose log shows one of the failures that the characteriser's runs are checked for (an error line, a time step too small, an aborted simulation, a missing vector, device or subcircuit), fails the whole run, and so does a run.log that lacks any printed figure. The command writes pieces.csv beside the pieces, with the CPU and wall seconds of each ngspice process and of the whole run, for the cost table of CI.

Every piece sets `set num_threads=1` in its control section, and signoff/hvlib.toml sets the same line for signoff's own simulations through `[spice] init`. ngspice starts two OpenMP threads without it. signoff's own .spiceinit already begins with that line, and during the runs before this change every ngspice process of the keeper and share decks showed one thread in /proc, so those runs were single-threaded too. On the piece of hvd_carry at ss, run outside signoff with one and with two threads, all 356 printed figures were equal to every digit, and two threads took 54.7 CPU s in 36.8 s against 41.3 CPU s in 41.3 s.

## keeper (keeper_hold)

The deck precharges for 1 us and then holds EVAL high for 1 ms, at 125 C on every corner, as the row asks. It has one instance for every legal input vector that leaves a node high, and one more per cell with every input low, which turns every pull-down device off (69 instances in five pieces, one per cell). The inputs are tied to the rails. Each held output is measured from 1 us after EVAL rises to the end.

| figure | meaning |
|---|---|
| keeper.out_max_pct | the highest held output, as a share of VDD (judged, at most 10) |
| keeper.node_droop_max_pct | the largest fall of a held dynamic node, as a share of VDD (datasheet) |

## share (charge_share)

Two cycles of 8 ns, EVAL high from 1 to 4 ns of each. A, A_N, B and B_N move at 6 ns, in precharge, 3 ns before EVAL rises again. The carry ins, and every input of hvd_and4_domino and hvd_and8_nora, are driven like the output of a domino stage before them: they rise 0.5 ns after EVAL and fall 0.5 ns after it. The bench runs every legal first vector before every legal second vector that holds a node high (482 instances up to hvd_and4_domino, whose carry-like inputs A to D all arrive during evaluate), and the class list of hvd_and8_nora (1,085 instances, section hvd_and8_nora). The run ends with the second evaluate, at 12 ns, where the last measure is taken. The first cycle leaves stack nodes discharged. In the second cycle the carry in links them to a precharged node that has no path to ground. t, ra and rb of the carry and sum cells have no precharge device, and the carry-in devices are off through precharge, so what the first cycle left on them stays until the carry arrives.

The time from the operands' move to EVAL rising matters. Their edges kick the discharged stack nodes below ground through the gate capacitance, and junction leakage pulls them back over ns. In the worst pair of hvd_carry at ss, rb sits at -0.24 V before B falls, -0.44 V just after, and -0.30 V 3 ns later when EVAL rises, or -0.33 V if it rises 1.5 ns after the move. x1 then shares its charge with a deeper well. With the operands moving 3 ns, 2 ns and 1.5 ns before EVAL, x1's worst glitch at ss is 9.16 %, 9.63 % and 10.09 % of VDD (study/share_setup.sh on the netlist extracted at 588c86d, with the 10 ns cycles of that commit but for the period and the operands' move), so the deck's 3 ns is an operand set-up that the macro's datasheet must state. That is on signoff/pending (heavyoxide:case:share_data_setup).

Until 588c86d the cycles were 10 ns long with EVAL high for 5 ns, and the run ended at 16 ns. Against the same decks at 12 ns, run side by side on the netlists extracted at 588c86d, the judged figures and the keeper ratios and slowdowns kept every printed digit at all three corners. No glitch of any instance moved by more than 0.105 points of VDD (xb of hvd_and8_nora at ss, 1.24 to 1.34 %). The runs took 4.1 %, 6.0 % and 6.0 % less CPU at tt, ss and ff (993 to 952 s, 975 to 917 s, 1016 to 955 s), and about 180 s of each is the operating point.

| figure | meaning |
|---|---|
| share.out_max_pct | the largest rise of a held output above its level at the start of the second evaluate, as a share of VDD (judged, at most 10) |
| share.node_droop_max_pct | the largest fall of a held dynamic node in the second evaluate, as a share of VDD (datasheet) |

### hvd_and8_nora

Every pair of its 256 input states would be 65,280 instances, so its share list is built from classes. Each n-stage stack runs from its node down to the foot, V0 at xa to V3 above MFOOTA, and V4 at xb to V7. What a pair does to xa depends mostly on how many devices of nibble A conduct from the foot upward in the first cycle (0 to 4, which sets how many of the stack nodes a4 to a1 are left discharged), how many conduct from xa downward in the second (0 to 3, which sets how many of them xa meets), and whether nibble B completes in each cycle, which decides whether the p-stage and Y move. That gives 80 classes for xa and, with the nibbles exchanged, 80 for xb. The classes of a node hold every pair whose second vector keeps it high, 61,440 pairs, and no second vector of a class completes the node's nibble.

| part of the list | pairs |
|---|---|
| one listed pair per class: the class's devices conduct, the stack's other gates are low and the other nibble is all high or all low | 160, of which 156 differ (xa and xb share the four with an all-low second vector) |
| the cases of Y: a first cycle of whole nibbles (both, A, B or neither), then a second that completes A, B or neither, among them the pair of finding 15 (a completed cycle, then V4 to V7 high with V0 to V3 low) | 12, all among the listed pairs |
| the worst pair of each node in the full-list run of 9729224 at tt (table below) | 3 |
| every drawn pair of the class check that beat its class's listed pair | 966 |
| in all | 1,085 |

Its keeper vectors are the all-low vector and every vector with exactly one nibble complete (31). The V inputs are driven as late inputs, like the carry ins.

The class check, `python3 -m heavyoxide.benches classes`, is run outside CI. It draws 25 pairs from every class, or the whole of a smaller class, from a generator seeded by seed 1 and the class's name, and runs them with the listed pairs at ss on the netlist of `signoff extract`, in pieces of 4,000 transistors. It prints, for each class, the listed pair's figure beside that of the worst drawn pair, and it writes every drawn pair that beats its class's listed pair, by any amount, to benches/hvd_and8_nora_drawn.txt, from which the share list takes them. The figure compared is the node's own droop, which is the out figure of xa and xb.

We ran it once, on the netlist extracted from this change, whose cells are those of 9729224, with four workers beside other runs on an eight-core machine: 3,306 distinct pairs in 25 pieces of at most 52 CPU s, 1,081 CPU s in all and 4.6 minutes of wall time. In 122 of the 160 classes a drawn pair beat the listed pair, 966 drawn pairs in all. The largest excess is 0.674 points of VDD, in class xb up=0 down=2 with nibble A complete in both cycles (1.81 % listed, 2.48 % drawn). 13 classes were beaten by more than 0.1 points and 100 by more than 0.01. The 13 largest excesses are all in classes with no device conducting from the foot (up=0), where a drawn first vector with V1 and V2 (or V5 and V6) high joins stack nodes that the class counts as untouched. The largest figures of the run are 5.747 % of VDD for xa and 5.092 % for xb, against 5.733 % and 5.032 % for the listed pairs, far from charge_share's 10 %.

The plan expected about 200 pairs from the classes. With its other gates low, the listed pair is rarely the worst of its class, so the list holds 1,085 pairs, more than the 961 of the stated list that it replaces. Its cost is in section Cost.

The full pair list is kept as a command that is not in CI. `bash study/and8_pairs.sh WORKERS` writes it as decks of 1,000 instances with `python -m heavyoxide.benches pairs`, runs them at tt on the netlist of `signoff extract` and prints the worst pair with `python -m heavyoxide.benches combine`. We ran it once, with six workers on the netlist extracted from 9729224: 66 decks and 65,280 pairs in 122 minutes, 704 CPU minutes.

| node | worst of the full list, % of VDD | its pair | worst of the stated list in the same run |
|---|---|---|---|
| xa | 5.385 | V0, V6 and V7 low, the rest high, then V3 low, the rest high | 5.367 (V0 to V2 low, the rest high, then V3 low, the rest high) |
| xb | 4.747 | V1 to V4 low, the rest high, then V7 low, the rest high | 4.638 (V4, V5 low, the rest high, then V7 low, the rest high) |
| Y | 0.877 | V0 to V3 and V7 low, the rest high, then V4 to V6 low, the rest high | 0.876 (V2, V3 low, the rest high, then V4 to V7 low, the rest high) |

The stated list fell short by 0.02 points of VDD on the judged figure (xa) and by 0.11 points on xb, because its first vectors all completed a nibble. The three pairs of this table are now in the list by name. The full list is not run at ss and ff.

### Keeper ratio and slowdown

The share deck also runs every legal vector that evaluates a dynamic node twice, from static inputs at EVAL's first rise. In the second copy the node's keeper is held off. For the domino cells the output is held at VDD by a source. The keeper gates of hvd_and8_nora are inner nets (ka, kb and yn), so a source holds the net itself, through the name that ngspice gives it inside the instance (x12.ka). A misspelt net would become a new node of its own and hold nothing, so the free copy measures the same net, and a net that the netlist lacks fails the run. Per output it prints the keeper ratio, one less the ratio of the slopes of x at VDD / 2 with and without the keeper, which is the keeper's current over the pull-down's there. It also prints the slowdown, the time from EVAL at half VDD to x at half VDD with the keeper, over the same time without it, less one. The post step prints the largest of each.

| figure | meaning |
|---|---|
| share.keeper_ratio_max | the largest keeper ratio (datasheet) |
| share.keeper_slowdown_max_pct | the largest slowdown, in % (datasheet) |

All pairs are run because a shorter list missed cases. A first cycle without a carry in was expected to be the worst for every second vector, but it fell short for 13 of 23 held outputs at tt, by up to 0.19 points for hvd_sum. The time step is 50 ps. In a run of 40 instances at tt, a 5 ps step moved no glitch by more than 0.04 points of VDD, and a 20 ps step took twice as long.

## Results

Every figure before and after the benches were cut into pieces and hvd_and8_nora's list was built from classes. Before is a384687, whose keeper and share benches were one deck each, and after is this change. Both come from `signoff sim` of each bench at each corner, the six runs of each side at once on an eight-core machine, on the netlists of signoff's extraction, whose cells are those of 9729224. The before figures equal those of the CI run of e527edc to every printed digit. No simulation sets `rshunt` (Characterisation).

| figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| keeper.out_max_pct (125 C) | 0.00721 | 0.01355 | 0.00857 | 0.00563 | 0.00786 | 0.00503 |
| keeper.node_droop_max_pct (125 C) | 0.00721 | 0.01355 | 0.00857 | 0.01080 | 0.00786 | 0.00983 |
| share.out_max_pct | 6.852 | 6.903 | 9.158 | 9.158 | 5.596 | 5.596 |
| share.node_droop_max_pct | 41.70 | 41.61 | 43.17 | 43.17 | 39.20 | 39.20 |
| share.keeper_ratio_max | 0.413 | 0.447 | 0.369 | 0.437 | 0.402 | 0.381 |
| share.keeper_slowdown_max_pct | 10.48 | 9.54 | 8.93 | 9.33 | 12.55 | 13.33 |

The pairs and vectors of the domino cells did not change, but their figures moved, because ngspice picks the time points of a transient for the whole deck and a piece holds fewer instances. Matched by their vectors, the domino cells' glitches moved by at most 0.057, 0.038 and 0.083 points of VDD at tt, ss and ff, and their node droops by at most 0.39 points. charge_share's figure at tt, x1 of hvd_carry, rose from 6.852 % to 6.903 %. The keeper figures lie at about 0.01 % of VDD, a few tenths of a mV, and moved by up to 0.0096 points. The keeper ratio moved by up to 0.20 and the slowdown by up to 2.7 points, as heavyoxide:figure:keeper_ratio_step already noted for a change of time step. These moves are on signoff/pending as heavyoxide:figure:share_time_points. Both judged rows keep their margin, 0.84 points at ss for charge_share.

keeper_hold is set by hvd_and8_nora, whose xa and xb fall by at most 0.014 % of VDD through the 1 ms, while the domino cells' outputs stay lower. The largest node droop at ss and ff is x of hvd_and4_domino, 0.011 % and 0.010 %. charge_share is set by x1 of hvd_carry at every corner. The largest keeper ratio is that of hvd_carry's propagate paths (C0O at tt and ss, C1O at ff), and the largest slowdown that of xa or xb of hvd_and8_nora at every corner.

| hvd_and8_nora | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| largest fall of xa, % of VDD | 5.37 | 5.39 | 5.71 | 5.75 | 4.63 | 4.68 |
| largest fall of xb | 4.63 | 4.77 | 4.78 | 5.09 | 3.74 | 4.08 |
| largest rise of Y | 0.88 | 0.88 | 0.53 | 0.54 | 0.94 | 1.00 |
| rise of Y, pair of finding 15 | 0.30 | 0.30 | 0.42 | 0.42 | 0.23 | 0.23 |
| keeper ratio of xa, xb, Y | 0.19, 0.30, 0.37 | 0.39, 0.24, 0.35 | 0.28, 0.17, 0.37 | 0.22, 0.21, 0.37 | 0.27, 0.33, 0.40 | 0.36, 0.32, 0.36 |
| keeper slowdown of xa, xb, Y, % | 9.6, 10.5, 6.7 | 9.5, 7.8, 7.1 | 8.6, 8.9, 5.8 | 8.8, 9.3, 5.8 | 12.4, 12.0, 7.4 | 13.3, 9.5, 6.9 |

The class list raised the largest falls of xa and xb at every corner, by up to 0.34 points of VDD (xb at ff), because it holds pairs that the stated list lacked. At tt xa's worst is now the worst pair of the full list, at 5.385 %, the figure of the full-list run. At ss and ff xa's worst is a drawn pair with nibble B complete in the second cycle only, of class xa up=3 down=3 at ss and up=2 down=3 at ff. xb's worst is a drawn pair at every corner, of class xb up=1 down=3 with nibble A complete in the second cycle at tt, and up=3 down=3 with nibble A complete in neither at ss and ff.

In the stated list, xa's worst was V0 low with the rest high, then V0 to V2 high with V3 low while nibble B completes. The first cycle leaves the three stack nodes under V1 to V3 discharged, and V0 joins them to xa in the second. Y's worst at ss is V1 and V3 low with the rest high, then nibble A complete and nibble B all low. MPA opens, m rises from its predischarge to VDD, and Y follows it through the capacitance of the closed MPB.

The keeper holds every node with a wide margin. Through 1 ms at 125 C no held node falls by more than 0.14 mV. Charge sharing is the tighter row, with 0.84 points left at ss. The worst case at every corner is x1 of hvd_carry: A=0 and B=1 in the first cycle discharge t and rb through MPAN, MB and the foot. A=0 and B=0 with the carry in on C1I in the second cycle then join x1 to both of them, with no path to ground. x1 falls by 43 % of VDD, and the keeper restores it before C1O rises past 9.2 %. The mirror case on x0 (A=1, B=0, then A=1, B=1 with C0I) comes second, at 8.7 % at ss. hvd_sum's worst is 4.2 % at ss, hvd_pch's 0.3 % and hvd_and4_domino's 0.29 %, where x falls by at most 4.4 %. Its stack nodes are bare diffusion between gates. In the keeper bench, hvd_and4_domino's held output stays under 0.0015 % of VDD.

The largest keeper ratios belong to the carry cell's propagate paths, whose four-device stacks are the weakest pull-downs: 0.43 at tt for C1O with A=1, B=0 and C1I. The keeper's cost in speed stays under 12.6 %, reached at ff by C0O with A=0, B=1 and C0I. At ss the largest slowdown is hvd_and4_domino's five-device stack, 8.5 %.

### What the shunt moved

The same decks were run with `rshunt=1e12` in the spice options of a copy of the signoff configuration (`signoff sim`, keeper and share, at all three corners). The judged figures did not move by more than 0.004 points. The keeper ratio and slowdown did, at the propagate paths of hvd_carry.

| figure | corner | with the shunt | without |
|---|---|---|---|
| keeper.out_max_pct (125 C) | tt, ss, ff | 0.00207, 0.00195, 0.00202 | 0.00208, 0.00195, 0.00201 |
| share.out_max_pct | tt, ss, ff | 6.849, 9.158, 5.597 | 6.852, 9.159, 5.596 |
| share.keeper_ratio_max | tt | 0.433 (C0O, A=0, B=1, C0I) | 0.434 (C1O, A=1, B=0, C1I) |
| share.keeper_ratio_max | ss | 0.392 | 0.377 |
| share.keeper_ratio_max | ff | 0.336 | 0.382 |
| share.keeper_slowdown_max_pct | tt | 9.76 (hvd_and4_domino) | 9.65 (C1O, A=1, B=0, C1I) |
| share.keeper_slowdown_max_pct | ss, ff | 8.50, 12.39 | 8.46, 12.55 |

In the ratio runs the carry in is tied high from the start, so in precharge the stack nodes t, ra and f0 of C1O with A=1 and B=0 charge from x1 through the carry in and A. At ff and -40 C the shunt held them at 2.86 to 2.89 V, where the devices alone leave them at 3.00 to 3.04 V. The pull-down then draws more charge from the stack before x reaches VDD / 2, and the ratio at ff rose from 0.336 to 0.382.

### One keeper device or a stack of two

The keepers carry a fifth of the weakest pull-down current, where the plan assumed a tenth (Cells, section Sizing of the central cells). A stack of two keeper devices would halve that. The keeper bench leaves room for a weaker keeper. The share bench does not. The two worst pairs at ss were run again with every keeper 1.16 um long instead of 0.58 um, which stands in for a stack of two. Their glitches rose from 9.16 % and 8.65 % to 12.42 % and 11.69 %, past the limit. The cells keep one keeper device.

## Hand checks

The tests compare each kind of figure that the benches print with a hand calculation, on the schematics, which exist before any extraction. The figures are those of the decks without the shunt. With it, the keeperless droop was 0.110 V against 0.114 V by hand, and the slowdown 7.23 %.

| check | deck | simulated | hand | band |
|---|---|---|---|---|
| droop of x in hvd_pch without its keeper, tt, 125 C, 10 us | tests/cases/hvd_pch_keeperless.sp | 0.102 V | leakage x time / capacitance = 84.5 pA x 10 us / 7.65 fF = 0.110 V | 30 % |
| x1 of hvd_carry without keepers sharing with t and rb, tt | tests/cases/hvd_carry_share.sp | 1.92 V | (x1 - t before) x C_int / (C_x1 + C_int) = 3.92 V x 9.40 / (7.07 + 9.40) = 2.24 V | 30 % |
| keeper slowdown of x in hvd_pch, tt | tests/cases/hvd_pch_keeper_currents.sp | 7.17 % | integral of dV / I from VDD / 2 to VDD, with the keeper over without it, less one: 7.32 % | 30 % |
| keeper slowdown of Y in hvd_and8_nora, tt, from xb at VDD / 2 | tests/cases/hvd_and8_nora_keeper_currents.sp | 10.7 % | integral of dV / I from 0 to VDD / 2, with the keeper stack over without it, less one: 11.6 % | 30 % |

The rise of Y and its keeper's cost are measured upward, and the second slowdown check holds that sense: its currents are those that a source holding Y between 0 V and VDD / 2 takes from the p-stage, with and without the keeper stack. The rise and droop of Y have no hand check yet (signoff/pending). The leakage is the current that a source must supply to hold x at the droop's mean voltage. The slowdown's currents come from DC sweeps of a source holding x, in hvd_pch with and without its keeper. With the node's capacitance the same in both, the fall time goes as the integral of dV over the net current. The capacitances come from a known current drawn from the node (hvd_pch), or from the time a known current takes to carry each side through its own swing (hvd_carry). The sharing estimate is 17 % above the simulation. It leaves out the charge that the carry-in device's gate brings, and the capacitances that change with voltage. A factor of 2 in either figure falls outside the band.

## Faults

| fault | entry | result |
|---|---|---|
| keeper of hvd_pch removed from layout and schematic alike (keeper_removed.patch) | spec:keeper_hold | caught at ff: Y reaches 31 % of VDD in the CI run of 8e22d8d (33 % as one deck) and x droops by 55 %. At tt and ss x droops by 30 % and 7 % and Y stays under 1.2 %. lvs passes, as meant. With the shunt, Y reached 66 % at ff. |
| keeper gate contact of hvd_pch removed (keeper_contact.patch) | lvs:hvd_pch | caught |
| the same | spec:keeper_hold (keeper_contact_hold) | missed, on signoff/pending. Every run gives no value. In the runs of 1080458 the net names of a cell that fails lvs were lost, so the bench's probe of x named a net that no longer existed, and ngspice found no operating point for the floating keeper gate but its transient started with the gate at 2.6 V at ss, 2.9 V at tt and 3.2 V at ff. In the run of 9729224 the transient did not start at all (Transient op failed, timestep too small). In the CI run of 8e22d8d, with hvd_pch in a piece of its own, the transient ran and held Y under 0.005 % of VDD at every corner, and the probe of x gave no value, so the bench command exited with 1. |

With the probes of x left out, the faulted hvd_pch alone holds Y under 0.005 % of VDD through the 1 ms at 125 C at every corner, so the keeper, barely on, still holds x and the row would pass even with its probes. With the shunt, the gate rested at 0 V and the keeper was fully on. Where the floating gate settles is ngspice's choice, not the circuit's, so the entry stays a listed miss and lvs is the check that catches the fault.

## Cost

Every deck saves only the voltages that it measures. Without that, ngspice kept every node of the 1,541 share instances, about 3 GB, and its measures slowed with the number of stored vectors: on the share deck of hvd_and8_nora from the schematic at tt, 17 minutes of transient were followed by about 50 minutes of measures. On 100 of its instances the save cut the run from 88 s to 50 s with the same figures. Every computed figure also has a name of its own per instance. The decks had reused one name for every instance, so a failed measure left the previous instance's figure in place for the post step to read (design review, row 48).

The share bench now holds 1,665 instances in 13 pieces, 1,151 of them hvd_and8_nora's in nine pieces, and the keeper bench 69 in five. Before the cut, the share deck held 1,541 instances in one ngspice run per corner. The CPU and wall time of every run before and after, and of each piece in CI, are in Results, section Keeper and share runs. No piece came near the cap of 300 CPU s at ss. A share piece of 4,000 transistors took 48 to 67 CPU s at every corner, so the cap holds with a margin of four to five. The share bench takes 21 to 25 % less CPU than the one deck, although it holds 124 more instances, and each corner's run takes a third of the wall time, because its pieces share the cores. A deck of 100 pairs of hvd_and8_nora took 67 s at tt on one core, so the 65,280 pairs of the full list take about 12 CPU hours, which is why it is not in CI.

Before hvd_and8_nora the share deck held 482 instances (240 of them hvd_and4_domino's). On one otherwise idle core, `signoff sim` of that deck at ss took 346 s, and the keeper deck takes about 25 s per corner. The three corners of each run side by side. Both decks use KLU. On 80 share instances it gave the same figures as Sparse 1.3 in 31 s against 37 s. With Sparse 1.3, 80 instances had taken 2.4 times as long as 40, over the same time points.

### Tile and macro benches

The tile and macro benches are not written yet. They are to run as pieces in the same way, each cut only after a completed cycle, with a withdrawn cycle kept with the one after it and an unscored warm-up cycle at the start of each piece (design review, row 53). Their cost was measured on a stand-in, the dynamic path of 8 and 32 bits from the netlists of `signoff extract` at 588c86d (study/chain_cost.py and study/chain_cost.sh): hvd_carry, hvd_sum and hvd_cvalid per bit, two hvd_pch for the carry in, one hvd_and8_nora per byte and, at 32 bits, one hvd_and4_domino. EVAL comes from a source with EVAL high for 60 % of the period. The operands are random (seed 1) and move in precharge. Each run checks that completion rises in every evaluate. Each ran as one ngspice thread with KLU and a 50 ps maximum step, six side by side on an eight-core machine.

| run | devices | simulated ns | CPU s | ms per device per ns |
|---|---|---|---|---|
| 8 bits, 8 cycles of 16 ns, tt | 345 | 128 | 41.9 | 0.95 |
| 8 bits, ss | 345 | 128 | 40.9 | 0.93 |
| 8 bits, ff | 345 | 128 | 43.1 | 0.98 |
| 32 bits, 4 cycles of 20 ns, tt | 1,353 | 80 | 110.5 | 1.02 |
| 32 bits, ss | 1,353 | 80 | 112.0 | 1.04 |
| 32 bits, ff | 1,353 | 80 | 118.3 | 1.09 |
| 32 bits, tt, Sparse 1.3 instead of KLU | 1,353 | 80 | 159.0 | 1.47 |
| 32 bits, 2 cycles of 30 ns with the carry through all bits, tt | 1,353 | 60 | 85.0 | 1.05 |
| the same, ss | 1,353 | 60 | 87.6 | 1.08 |
| the same, ff | 1,353 | 60 | 88.3 | 1.09 |

The cost per device and ns hardly grows from 345 to 1,353 devices, and the corners differ by less than 10 %. A second set of the random 32-bit runs, beside the ripple runs and a CI run, gave 0.97, 0.98 and 1.06 ms at tt, ss and ff. The same runs give the time from EVAL rising to completion at VDD / 2, which sets the cycle of the tile and macro benches (Results, section CI budget). Completion is hvd_and4_domino's output at 32 bits and hvd_and8_nora's at 8, and the 8-bit runs were made beside a CI run on two other cores.

| operands | tt (ns) | ss (ns) | ff (ns) |
|---|---|---|---|
| 32 bits, random, four cycles | 1.60 to 1.92 | 2.47 to 2.95 | 1.15 to 1.37 |
| 32 bits, carry of 1 through all bits | 6.99 | 10.65 | 5.01 |
| 32 bits, carry of 0 through all bits | 5.86 | 9.01 | 4.24 |
| 8 bits to hvd_and8_nora's output, random, eight cycles | 0.78 to 1.29 | 1.19 to 1.97 | 0.57 to 0.93 |
| 8 bits, carry of 1 through all bits | 2.10 | 3.19 | 1.51 | The 2.5 ms per device and ns that the shared design review records for a 32-bit chain is not reached with KLU here. Without it we measured 1.47 ms. The device count leaves out the parasitic capacitors of the extraction, which the netlists carry (112 in hvd_carry) and which the cost includes. CI's projection uses 1.1 ms per device and ns at every corner (Results, section CI budget).

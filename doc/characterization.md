# Characterisation

The Liberty files lib/heavyoxide_tt.lib, lib/heavyoxide_ss.lib and lib/heavyoxide_ff.lib are written by `heavyoxide/characterize/` (`make lib`). It runs `signoff extract` and simulates the netlists it writes (build/extracted/CELL.spice) with the kit's cornerMOShv models at the corners of the locked limits file. No simulation of the project sets `rshunt`. A shunt of 1 TOhm from every node draws 3.3 pA at each high node, about a hundred times the off current of a 1 um sg13_hv_nmos at 25 C, and it once made every leakage figure of the Liberty a shunt current (Design review, row 44). Each table, search or measurement is one task with its own folder under build/characterize/CORNER/CELL/. A task runs its transients in one single-threaded ngspice process per deck (the kit's .spiceinit with `num_threads=1`), and the tasks are spread over one worker per core. The Verilog models in cells/ carry a specify block that `heavyoxide/verilog.py` writes from the tt file (`make verilog`). `make update` copies the built Liberty, models and LEF over the committed ones, and signoff's rebuilt check holds the two equal.

## Conventions

| quantity | definition |
|---|---|
| delay | 50 % of the input to 50 % of the output, negative where a slow input is overtaken |
| slew | 20 % to 80 % of the output swing |
| input waveform | a straight ramp, 0 to 100 % in slew / 0.6 |
| energy | charge from VDD over the edge times VDD, less the leakage of the final state over the same window, less C_load VDD^2 on a rising output |
| capacitance | charge from the pin's source over the swing, the pin switching alone, largest over up to eight side states from the operating point; the range over those states and two starts |
| leakage | power of every source after 50 us in the state, three states per cell, cell_leakage_power their mean |

Units are ns, pF, V, pW for leakage and pJ for internal energy.

## Delay, slew and energy

Each arc is simulated on a 5 by 5 grid of input slew (0.03, 0.1, 0.25, 0.6 and 1.5 ns) and load (2, 8, 25, 70 and 200 fF), with the midpoints of every interval along the middle row and column. Where a midpoint lies off the chord of its neighbours by more than 3 % of the largest of the three values, in delay or slew, it becomes an index point of its own and its whole row or column is simulated. In the committed files 30 of the 144 delay, slew and energy tables gained a slew point at 1.05 ns this way. Delay, slew and energy come from the same transient.

Where several states of the other inputs let an arc switch, every state is first simulated at the middle and the four corners of the grid. A state that is nowhere slower than another by more than 0.5 % is dropped, the others are simulated over the whole grid, and each point of the tables is taken from the state that is slowest there, because Liberty here has no `when` on its arcs. The states cross over. At ff the carry in of hvd_carry reaches C0O 55 % later at 0.6 ns of input slew and 2 fF through one propagate device than through the other, while the other is the slower at the middle of the grid, so no single state serves a whole table.

| cell | arcs |
|---|---|
| hvd_pch | EVAL to Y rising and falling, A to Y rising |
| hvd_carry | EVAL to C0O and C1O rising and falling, C0I to C0O and C1I to C1O rising |
| hvd_sum | EVAL to S rising and falling, C0I and C1I to S rising |
| hvd_celem_a | A to Z rising and falling, B to Z rising |
| hvd_cvalid | C0 and C1 to V rising and falling |
| hvd_and4_domino | EVAL to Y rising and falling, A, B, C and D to Y rising |
| hvd_and8_nora | EVAL to Y rising and falling, V0 to V7 to Y rising |

The dynamic cells get arcs from EVAL (rising evaluation, falling precharge) and a rising arc from every input that may rise while EVAL is high and is not half of a rail pair. The arcs of hvd_celem_a set up their state first: A falls from Z high with B high and, after B has fallen, with B low, and B rises after A has risen with B low. Its Liberty gives the state as a statetable. A static cell such as hvd_cvalid gets an arc from each input edge to each output, with every state of the other inputs in which that edge switches the output. Inputs that the output's function does not name stay in the side states, because they set inner nodes that load the path. Holding CI low made A to VO of hvs_addcell 5.2 % faster at ss than signoff's slowest side state, which has CI high. An input that switches an output both ways, such as A into S of hvs_addcell, is binate. Its arcs are grouped by output edge, each group holding both input edges, and Liberty gives the pin one non_unate timing group whose rise and fall tables are the slowest of the two input edges at each point.

A dynamic arc starts in precharge and raises EVAL before the measured edge, so the EVAL fall arcs are measured from an output that has evaluated. Each set-up step waits 3 ns plus 40 ns per pF of load, the same allowance per pF as the measured edge gets, and the arc fails if its output is not within 10 % of VDD of its starting level when the edge comes. The step had been a fixed 3 ns. hvd_and8_nora drives its output from two series pmos and at ss reached only 1.9 to 2.6 V on 200 fF before EVAL fell, which the characteriser caught as a fall with no crossing of 80 %. The other domino cells had also not quite settled on 200 fF at ss, so their EVAL fall arcs at that load were measured short and with part of the charging in the energy (Results, section What the set-up step moved).

hv_buf_x4 drives the EVAL line of a tile, so its load index is four times the others (8 to 800 fF). Each output pin carries max_capacitance, the largest load of its tables (200 fF, 800 fF for hv_buf_x4), and the library carries default_max_transition, the largest input slew (1.5 ns), so a flow holds every net to the range that was characterised.

## Capacitance and leakage

A stack node that no device reaches in a given state has no DC path, so the operating point leaves it where the leakage of its neighbours holds it. That is the state after a long precharge. In operation each evaluate discharges the stack nodes that it reaches, and at low temperature they stay discharged for many cycles. A discharged node lets the channel of the device beside it form, which a node near VDD does not, so the input capacitance depends on the history of the cell. At ff and -40 C the capacitance of B rising in hvd_carry is 1.32 fF from the operating point and 2.63 fF with the stack discharged.

Each capacitance is therefore simulated from two starts. The first is the operating point. The second holds every inner net of the extracted netlist at 0 V through the operating point (`.ic`), and the dynamic nodes are precharged again before the pin switches. capacitance, rise_capacitance and fall_capacitance are the largest figures over the side states from the operating point, which is the start that signoff's arcs check simulates again. rise_capacitance_range and fall_capacitance_range span every side state and both starts. OpenSTA reads the ranges and reports their upper end as the pin's capacitance (0.00263 pF for B of hvd_carry at ff, against 0.00132 pF without them), so a driver's delay is timed against the discharged stack.

Leakage is the power drawn from every source at the end of a 50 us hold in each of three states per cell, and cell_leakage_power is their mean. It is the leakage of the devices alone. The cell means are 0.9 to 2.6 pW at tt, 119 to 304 pW at ss and 125 C, and 2.2 to 9.2 pW at ff and -40 C (Results).

## Setup and hold

The operands of a footed cell must be stable while EVAL is high. Liberty gives this as setup of A, A_N, B and B_N (and A of hvd_pch) to EVAL rising and hold from EVAL falling, in 3 by 3 tables of EVAL slew and data slew (0.05, 0.25 and 1.0 ns). The two pins of a pair switch together, so A rising and A_N falling are one search, which fills the rise table of A and the fall table of A_N.

A run passes when every output that must stay low stays below 10 % of VDD throughout, and every output that must rise does so with an EVAL-to-output delay no more than 1.1 times that of the same run with the data settled 2 ns early. A hold run must in addition end with every output precharged. Each point is a bisection of eight steps over -1.0 to 2.0 ns for setup and -1.5 to 2.0 ns for hold, about 12 to 14 ps. A point that passes at the bottom of its range is given as that bottom. This is the case for the hold of A falling in hvd_pch, because a domino gate that has evaluated keeps its output when A falls. The search first runs every legal state of the other inputs at the middle of the table and keeps the one that needs the longest setup or hold.

signoff does not simulate these constraints. With `precharge = "!EVAL"` the inputs of a dynamic cell are monotonic while EVAL is high, so no input sequence that signoff allows shows them, and it says so in a note. Our own tests judge the pass criterion on made-up waveforms, and a hand-written deck checks one setup and one hold of hvd_pch (section Cross-check).

## Verilog delays

Each specify path delay is the tt table's value at an input slew of 0.25 ns and a load of 25 fF, interpolated where the load index of hv_buf_x4 has no point there, rise first and fall second, and a rising-only arc gives one value for both. Each $setup and $hold limit is the middle of its tt table, per data edge. These two checks take no negative limit, so a negative middle is raised to zero, and a check whose whole table is negative never binds and is left out with a comment (the hold of A falling and the setup of A falling in hvd_pch). Liberty keeps the measured values. signoff's liberty check holds every delay and limit to its table's range.

$setup and $hold watch only the edges of EVAL, while a footed cell needs its data stable for the whole of evaluate. Each data pin therefore also gets one $nochange per data edge, whose window runs from the setup before EVAL rises to the hold after it falls, with the signed middles of the two tables as its offsets. signoff does not judge $nochange, so our tests of the specify writer do.

## Cost

Each ngspice process is timed by its own CPU seconds, user and system, taken from the operating system when it exits (os.wait4). The characteriser writes them to build/characterize/cost.csv per cell, corner and kind of task, with the tasks, decks and transients. CI prints them with the CPU time of each bench run and the seconds of each check of signoff (`python3 -m heavyoxide.cost`), and Results gives the cost table of each landing.

All seven dynamic and completion cells at the three corners are 291 tasks, 1,574 decks and 14,636 transients. Run at 588c86d with two workers on two cores of the eight-core machine, while six single-thread ngspice runs used the other six, they took 2,775 CPU s of ngspice in 1,467 s: 1,304 s of delay tables, 1,050 s of constraint searches, 412 s of capacitance and 9 s of leakage. hvd_and8_nora's delay tables alone took 667 s. CPU seconds are not fixed: the constraint searches, run again unchanged with six workers beside other runs, took 8 % more. The time of each landing is in Results (section CI cost), with the changes that were tried to cut it.

## Cross-check

Four tests compare the Liberty with decks written by hand (tests/cases/). Two of them simulate the schematic of hvd_pch at tt with ngspice's own measurements at 0.25 ns of slew and 25 fF. The first gives the EVAL to Y delays of both edges and the energy of a rise and a fall, within 25 %, because the schematic has no wiring capacitance. The second sweeps A in 5 ps steps against EVAL and finds the setup of A rising and its hold from EVAL falling, within 12 ps. Both bands catch a factor of 2 and a swap of the rising and falling figures, which differ by more than the band.

The third compares the leakage of hvd_cvalid at tt with both inputs low with the off currents of the three devices that hold off the supply in that state, MN0, MN1 and MPOUT, from single-device operating points at their widths (tests/cases/hvd_cvalid_leakage.sp), within a factor of 2. The hand sum is 1.19 pW and the Liberty gives 1.19 pW. The devices carry pre_layout=0, as the extracted ones do. With the model's default of 1 the pmos draws twice the off current. The Liberty written with the shunt gave 186 pW in this state, and the test fails on it.

The fourth checks both ends of a capacitance that depends on the stack's history (tests/cases/hvd_carry_capacitance.sp). On the schematic of hvd_carry at ff, B rises once from the operating point and once after a real evaluate with B high, which discharges rb, t and f1 through MPAN, MB and the foot. The deck gives 1.21 fF and 2.77 fF, against 1.32 fF for rise_capacitance and 2.63 fF for the upper end of rise_capacitance_range, within 25 %. The two figures differ by more than the band, so a swap of nominal and range, or a factor of 2, falls outside.

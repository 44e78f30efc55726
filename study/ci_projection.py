"""CI projection of the whole library of the revised plan (architecture, Budgets, CI), from measured figures.

Each line of the table scales one measured figure, named beside it, by the size of the part not built yet.
Run from the project root: python3 study/ci_projection.py [--ms X]. It prints the table and the eight-core and
two-core times that Results, section CI budget, quotes.
"""
import math
import sys

# MEASURED: the CI runs of this work order on clean clones with an empty HOME (Results, section CI wall time),
# and each check of `signoff run` alone on the eight-core run's build (Results, section CI cost)
# Each run: cores, serial steps (install, test, GDS, LEF, diffusion, Verilog, decks, flow and cost table), wall
# time of characterisation, CPU of the characteriser's ngspice processes (cost table) and wall time of
# `signoff run`, in s. The eight-core runs build and judge the same library; a slower run's CPU figures
# are every CPU figure of the projection raised by its characteriser's CPU over that of 59c678d.
RUNS = {"59c678d": (8, 142, 345, 2597, 477), "2517a4d": (8, 153, 398, 3027, 577),
        "94281d8": (8, 189, 474, 3415, 647), "723db73": (2, 158, 1397, 2723, 1566)}
BASE = "59c678d"
CHECK_CPU = {"drc": 36.8, "abutment": 51.1, "lvs": 8.8, "pex": 7.8, "lef": 2.3, "original": 2.1,
             "routed": 27.3, "rebuilt": 2.2, "logic": 236.0, "liberty": 4.1, "arcs": 186.8,
             "spec": 2077.9, "faults": 303.0}   # CPU s of each check alone, eight cores
SIGNOFF_CPU = sum(CHECK_CPU.values())
SPEC_WALL8 = 283                  # s of the spec check alone on eight cores, the longest check
ARCS_ITEMS = 415                  # arcs items of the seven characterised cells
ROUTED_DEVICES = 210              # hv_demo in lvs

# MEASURED BEFORE (Results, section CI budget; Keeper and charge-sharing benches, section Tile and macro benches)
MS_DEVICE_NS = 1.1e-3     # s per device per simulated ns: above the tile and macro stand-ins' 0.85 to 1.09 ms
MS_DEVICE_NS_LOGIC = 1.01e-3  # s: signoff's logic deck of hvd_and8_nora at ss, 29 devices, 1,990 ns, 58.1 CPU s
READ_S_DEVICE = 4.8e-3    # s per device for reading a deck and its operating point
# CPU s: the six static cells' characterisation projected at e527edc from hvd_cvalid, which took 28.2 CPU s
# over three corners then, and 29.8 and 22.2 in the two-core and eight-core runs of this work order
STATIC_CHAR_THEN = 1581
STATIC_ARCS_ITEMS = 470   # arcs items of the six static cells, from their arc groups and pins
PIECE_CAP = 300           # CPU s: the plan's cap on a bench run at ss

# ASSUMED SIZES (not built yet)
DEV = {"tile8_dyn": 375, "tile8_static": 390, "adder32_dyn": 1510}
TILE_RAILS, MACRO_RAILS = 34, 130       # operand rails and CI of a tile and of the macro
BUFFER_DEVICES = 4
CONTROL = 20                            # bench-side controller of a tile
# cycle times in ns at tt, ss, ff: tile random and carry through all bits, macro the same
TILE_RANDOM, TILE_RIPPLE = (3.6, 5.3, 2.5), (4.7, 7.0, 3.3)
MACRO_RANDOM, MACRO_RIPPLE = (4.7, 6.9, 3.3), (9.9, 14.9, 7.0)
START_NS = 20
CORNERS = ("tt", "ss", "ff")
# signoff's logic check on a block, at each corner: the project's own vectors (72 steps for a tile: the tile
# bench's 64 random and 8 directed pairs; 40 for the macro) at one cycle with the carry through all bits
LOGIC_STEPS = {"tile8_dyn": 72, "tile8_static": 72, "adder32_dyn": 40}
SAMPLED_STEPS = 555       # steps that signoff drew for hvd_and8_nora, its widest cell
BLOCK_ARCS = {"tile8_static": 2 + 2 * 9, "adder32_dyn": 2 + 2 * 33}   # scalar block Liberty, bit by bit
ARC_NS = 30               # one transient of a block arc, start and one cycle at ss


def bench(devices_tt, devices, cycles, warm, extra_tt=0.0):
    """CPU s and the largest piece at ss of a bench at three corners; cycles(corner index) gives ns, warm
    the ns of one warm-up cycle at each corner."""
    total, largest = 0.0, 0.0
    for i, corner in enumerate(CORNERS):
        n = devices_tt if corner == "tt" else devices
        ns = cycles(i) + (extra_tt if corner == "tt" else 0.0)
        cpu = n * ns * MS_DEVICE_NS
        # pieces of at most 80 % of the cap, so that run-to-run spread keeps each under it
        pieces = max(1, math.ceil(cpu / (0.8 * PIECE_CAP)))
        # each piece after the first starts again: start time, one warm-up cycle and the deck's reading
        cpu += (pieces - 1) * n * (START_NS + warm[i]) * MS_DEVICE_NS + pieces * n * READ_S_DEVICE
        total += cpu
        if corner == "ss":
            largest = cpu / pieces
    return total, largest


def lines():
    rows = []

    def add(item, figure, by, cpu, pole=0.0, variant=""):
        rows.append((item, figure, by, cpu, pole, variant))

    add("characterisation of the six static cells", "hvd_cvalid: 2.1 CPU s per arc group and corner, 0.5 s per input pin and corner, at e527edc",
        "50 arc groups and 15 pins per corner, each scaled by its cell's devices over hvd_cvalid's 6, as projected at e527edc", STATIC_CHAR_THEN)
    models = CHECK_CPU["logic"] + CHECK_CPU["arcs"] + CHECK_CPU["liberty"]
    add("logic, liberty and arcs of the six static cells", f"{models:.0f} CPU s for the seven characterised cells, {ARCS_ITEMS} arcs items",
        f"{STATIC_ARCS_ITEMS} arcs items", models * STATIC_ARCS_ITEMS / ARCS_ITEMS)
    drawn = sum(CHECK_CPU[c] for c in ("drc", "lvs", "pex", "lef", "original", "rebuilt"))
    add("drc, lvs, pex, lef, original and rebuilt of the six static cells", f"{drawn:.0f} CPU s for the nine drawn cells",
        "six cells", drawn * 6 / 9)
    add("abutment of 15 row cells", f"{CHECK_CPU['abutment']} CPU s for the nine drawn cells, 171 junctions",
        "junctions grow as the square of the cells: 15 squared over 9 squared, less the nine", CHECK_CPU["abutment"] * (15 ** 2 - 9 ** 2) / 9 ** 2)
    devices = sum(DEV.values())
    add("drc, lvs, pex and lef of the three blocks", f"routed check of hv_demo (drc and lvs): {CHECK_CPU['routed']} CPU s for {ROUTED_DEVICES} devices",
        f"{devices:,} devices, twice for pex and lef", 2 * CHECK_CPU["routed"] * devices / ROUTED_DEVICES)
    logic, sampled = [], []
    for block, steps in LOGIC_STEPS.items():
        ripple = MACRO_RIPPLE if block == "adder32_dyn" else TILE_RIPPLE
        step = [DEV[block] * max(6.0, r) * MS_DEVICE_NS_LOGIC for r in ripple]   # CPU s of one step
        logic.append((f"logic of {block} at three corners", "logic deck of hvd_and8_nora: 1.01 ms per device and ns",
                      f"{steps} steps of the carry-through cycle (6 ns at least), {DEV[block]:,} devices",
                      steps * sum(step), steps * max(step)))
        sampled.append((f"if signoff draws {SAMPLED_STEPS} steps for {block}", "the same",
                        f"{SAMPLED_STEPS - steps} more steps", (SAMPLED_STEPS - steps) * sum(step),
                        SAMPLED_STEPS * max(step), "sampled"))
    for row in logic + sampled:
        add(*row)
    for block, arcs in BLOCK_ARCS.items():
        one = DEV[block] * (ARC_NS * MS_DEVICE_NS_LOGIC + READ_S_DEVICE)
        add(f"if {block}'s block Liberty joins the corners' libraries: arcs at three corners",
            "1.01 ms per device and ns, 4.8 ms per device and transient",
            f"{arcs} arcs, one {ARC_NS} ns transient each", 3 * arcs * one, one, "arcs")
    # the static tile's bench adds the stale-VO pair to the dynamic tile's 72 cycles
    for block, name, directed, what in (("tile8_dyn", "tile8", 8, "64 random, 8 directed cycles, 20 ns of start"),
                                        ("tile8_static", "tile8_static", 9, "the same cycles and the stale-VO pair")):
        n = DEV[block] + CONTROL
        cpu, pole = bench(n + TILE_RAILS * BUFFER_DEVICES, n,
                          lambda i: 64 * TILE_RANDOM[i] + directed * TILE_RIPPLE[i] + START_NS, TILE_RANDOM,
                          extra_tt=16 * TILE_RANDOM[0] + 16 * 2.0)
        add(f"{name} bench at three corners, energy segments at tt", "1.1 ms per device and ns, 4.8 ms per device and deck",
            f"{n + TILE_RAILS * BUFFER_DEVICES} devices at tt, {n} at ss and ff; {what}; 16 constant and 16 idle at tt",
            cpu, pole)
    tile_dyn = DEV["tile8_dyn"] + CONTROL
    macro = DEV["adder32_dyn"]
    cpu, pole = bench(macro + MACRO_RAILS * BUFFER_DEVICES, macro,
                      lambda i: 32 * MACRO_RANDOM[i] + 8 * MACRO_RIPPLE[i] + 16 * MACRO_RANDOM[i] + START_NS,
                      MACRO_RANDOM, extra_tt=16 * MACRO_RANDOM[0] + 16 * 2.0)
    add("adder32 bench at three corners with the macro table's segments", "the same",
        f"{macro + MACRO_RAILS * BUFFER_DEVICES:,} devices at tt, {macro:,} at ss and ff; 32 random, 8 directed, 8 withdrawn cycles (two each), 20 ns of start; 16 constant and 16 idle at tt", cpu, pole)
    faulted = sum(tile_dyn * 35 * MS_DEVICE_NS for _ in CORNERS) * 2 + 2 * 5
    add("C0 fault entries, two", "1.1 ms per device and ns; make views 5 s", f"{tile_dyn} devices, 35 ns per corner up to the first time-out", faulted)
    # the project's two KLayout checks: a make step of their own before `signoff run`, its runs side by side
    lvs = 7 * 15 + 20
    add("kit's KLayout LVS deck on 15 leaf cells and tile8_dyn", "run_lvs.py: 6.4 and 7.1 CPU s on hvd_carry and hvd_and8_nora",
        "7 s per leaf cell, 20 s for tile8_dyn", lvs, variant="step")
    runs = [tile_dyn * (64 * TILE_RANDOM[i] + START_NS) * MS_DEVICE_NS for i in (0, 1)]
    add("klayout-pex vectors on tile8_dyn at tt and ss", "1.1 ms per device and ns; the extraction not measured",
        f"{tile_dyn} devices, 64 random cycles and 20 ns of start; 60 s for the extraction", sum(runs) + 60,
        max(runs), "step")
    # s of that make step on eight and on two cores
    project_step = {8: 60 + max(max(runs), lvs / 8), 2: 60 + (sum(runs) + lvs) / 2}
    return rows, project_step


def wall(rows, project_step, variants=(), beside=False):
    """Eight-core and two-core seconds of the whole library with the rows of the given variants: each
    measured step's wall time grows with its CPU, and `signoff run` lasts at least its longest run.
    beside: the project's KLayout checks run beside signoff's checks instead of as a step before them."""
    step = 0.0 if beside else sum(row[3] for row in rows if row[5] == "step")
    kept = variants + (("step",) if beside else ())
    rows = [row for row in rows if not row[5] or row[5] in kept]
    grow = 90          # s of serial steps that the rest adds: tests, the tiler's GDS and LEF, six more cells in hv_demo
    char, rest = rows[0][3], sum(row[3] for row in rows[1:])
    pole = max([SPEC_WALL8] + [row[4] for row in rows])
    times = {}
    for run, (cores, serial, char_wall, char_cpu, signoff_wall) in RUNS.items():
        factor = char_cpu / RUNS[BASE][3] if cores == 8 else 1.0
        signoff = signoff_wall * (SIGNOFF_CPU + rest) / SIGNOFF_CPU
        char_wall = char_wall * (char_cpu + factor * char) / char_cpu
        times[run] = (serial + grow + char_wall + (0.0 if beside else factor * project_step[cores])
                      + max(signoff, factor * pole))
    return times, RUNS[BASE][3] + SIGNOFF_CPU + char + rest + step


def main():
    global MS_DEVICE_NS, MS_DEVICE_NS_LOGIC
    # --ms X: every bench and logic run at X ms per device and ns instead (the share pieces took 1.1 to 1.5)
    if len(sys.argv) == 3 and sys.argv[1] == "--ms":
        MS_DEVICE_NS = MS_DEVICE_NS_LOGIC = float(sys.argv[2]) * 1e-3
    rows, project_step = lines()
    print("| item | measured figure it scales | by | CPU s | longest run, CPU s | eight cores, min |")
    print("|---|---|---|---|---|---|")
    for k, (item, figure, by, cpu, pole, variant) in enumerate(rows):
        longest = f"{pole:,.0f}" if pole else ""
        # minutes on eight cores: at the measured rate of the step that the item joins
        if k == 0:
            shown = f"{cpu * RUNS[BASE][2] / RUNS[BASE][3] / 60:.1f}"
        elif variant == "step":
            shown = f"{project_step[8] / 60:.1f} for both, as a step"
        else:
            shown = f"{cpu * RUNS[BASE][4] / SIGNOFF_CPU / 60:.1f}"
        print(f"| {item} | {figure} | {by} | {cpu:,.0f} | {longest} | {shown} |")
    print()
    for variants, beside in (((), False), ((), True), (("sampled",), False), (("arcs",), False),
                             (("sampled", "arcs"), False)):
        times, cpu = wall(rows, project_step, variants, beside)
        name = " and ".join(variants) or "plan" + (", KLayout checks beside signoff's" if beside else "")
        print(f"{name}: {cpu:,.0f} CPU s; " + "; ".join(
            f"by {run} on {RUNS[run][0]} cores {t:,.0f} s ({t / 60:.1f} min)" for run, t in times.items()))


if __name__ == "__main__":
    main()

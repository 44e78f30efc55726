"""Cost study of a transistor-level datapath: an N-bit slice of adder32_dyn's dynamic path.

Writes an ngspice deck body (no models, corner or netlists) of N bits of hvd_carry, hvd_sum and
hvd_cvalid with the carry in from two hvd_pch, the C_valid lines into N / 8 hvd_and8_nora (each V on
one input of each nibble, as in hv_demo) and, for 32 bits, one hvd_and4_domino. EVAL is a source
with a fixed period, and the operands are random with a fixed seed, changed in precharge. The deck
measures only the time from EVAL rising to completion in each cycle; study/chain_cost.sh times its run
to give the cost per device and simulated ns of the tile and macro benches.

Usage, from the project root: PYTHONPATH=. python3 study/chain_cost.py BITS CYCLES PERIOD_NS [ripple] > body.sp
With ripple, every bit propagates and the carry runs through all bits in every cycle.
"""
import random
import sys

from heavyoxide.cost import CostError, devices

EXTRACTED = "build/extracted"
EVAL_HIGH = 0.6            # share of the period with EVAL high
EDGE_NS = 0.1
LOAD_FF = 10               # each sum output and the completion outputs
SEED = 1


def pwl(values, period, at):
    """A rail that takes values[k] at time at + k * period, in the precharge half of each cycle."""
    points = [f"0 {'{vdd}' if values[0] else 0}"]
    for k in range(1, len(values)):
        if values[k] != values[k - 1]:
            t = at + k * period
            points += [f"{t:g}n {'{vdd}' if values[k - 1] else 0}", f"{t + EDGE_NS:g}n {'{vdd}' if values[k] else 0}"]
    return "PWL(" + " ".join(points) + ")"


def body(bits, cycles, period, ripple=False):
    if bits % 8:
        raise SystemExit("chain_cost: bits must be a multiple of 8")
    rng = random.Random(SEED)
    a = [[rng.randint(0, 1) for _ in range(cycles)] for _ in range(bits)]
    b = [[rng.randint(0, 1) for _ in range(cycles)] for _ in range(bits)]
    ci = [rng.randint(0, 1) for _ in range(cycles)]
    if ripple:
        # every bit propagates and the carry in is 1, then 0: the carry ripples through all bits each cycle
        a = [[1] * cycles for _ in range(bits)]
        b = [[0] * cycles for _ in range(bits)]
        ci = [1 - k % 2 for k in range(cycles)]
    high = EVAL_HIGH * period
    # operands move in the middle of precharge, before the next EVAL rise at period + 1 ns
    move = 1.0 + high + (period - high) / 2 - period
    lines = [f"* {bits}-bit dynamic path, {cycles} cycles of {period:g} ns; written by study/chain_cost.py",
             ".option klu", "VDD vdd 0 {vdd}",
             f"VEV eval 0 PULSE(0 {{vdd}} 1n {EDGE_NS:g}n {EDGE_NS:g}n {high - EDGE_NS:g}n {period:g}n {cycles})"]
    count = {}

    def use(cell, line):
        count[cell] = count.get(cell, 0) + 1
        lines.append(line)

    lines += [f"VCI ci 0 {pwl(ci, period, move)}", f"VCIN ci_n 0 {pwl([1 - v for v in ci], period, move)}"]
    use("hvd_pch", "XP0 ci_n eval c0_0 vdd 0 hvd_pch")
    use("hvd_pch", "XP1 ci eval c1_0 vdd 0 hvd_pch")
    for k in range(bits):
        lines += [f"VA{k} a{k} 0 {pwl(a[k], period, move)}", f"VAN{k} an{k} 0 {pwl([1 - v for v in a[k]], period, move)}",
                  f"VB{k} b{k} 0 {pwl(b[k], period, move)}", f"VBN{k} bn{k} 0 {pwl([1 - v for v in b[k]], period, move)}"]
        use("hvd_carry", f"XC{k} a{k} an{k} b{k} bn{k} c0_{k} c1_{k} eval c0_{k + 1} c1_{k + 1} vdd 0 hvd_carry")
        use("hvd_sum", f"XS{k} a{k} an{k} b{k} bn{k} c0_{k} c1_{k} eval s{k} vdd 0 hvd_sum")
        use("hvd_cvalid", f"XV{k} c0_{k + 1} c1_{k + 1} v{k} vdd 0 hvd_cvalid")
        lines.append(f"CS{k} s{k} 0 {LOAD_FF}f")
    for g in range(bits // 8):
        v = [f"v{8 * g + k}" for k in range(8)]
        use("hvd_and8_nora", f"XD{g} {' '.join(v[:4] + v[4:])} eval d{g} vdd 0 hvd_and8_nora")
        lines.append(f"CD{g} d{g} 0 {LOAD_FF}f")
    if bits == 32:
        use("hvd_and4_domino", "XDONE d0 d1 d2 d3 eval done vdd 0 hvd_and4_domino")
        lines.append(f"CDONE done 0 {LOAD_FF}f")
    try:
        total = sum(devices(cell, EXTRACTED) * n for cell, n in count.items())
    except CostError as error:
        raise SystemExit(f"chain_cost: {error}") from None
    stop = cycles * period
    done = "done" if bits == 32 else "d0"
    lines += [f"* devices: {total} ({', '.join(f'{n} {cell}' for cell, n in count.items())})",
              ".control", f"save v(vdd) v(eval) v({done}) v(s0) v(c1_{bits})", f"tran 50p {stop:g}n",
              f'echo "devices = {total}"', f'echo "simulated_ns = {stop:g}"', "let half = v(vdd)[0] / 2"]
    # completion must rise in every evaluate phase, or the run did not exercise the path
    for k in range(cycles):
        lines += [f"meas tran top{k} MAX v({done}) FROM={k * period + 1:g}n TO={k * period + 1 + high:g}n",
                  f'echo "completion_{k} = $&top{k}"',
                  f"meas tran delay{k} TRIG v(eval) VAL=$&half RISE={k + 1} TARG v({done}) VAL=$&half RISE={k + 1}",
                  f'echo "completion_delay_{k} = $&delay{k}"']
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


if __name__ == "__main__":
    bits, cycles, period = int(sys.argv[1]), int(sys.argv[2]), float(sys.argv[3])
    print(body(bits, cycles, period, ripple=sys.argv[4:] == ["ripple"]))

"""Replay of the characteriser's constraint searches from the tables of lib/, to count their transients.

Under the searches' own assumption (every offset above the least that works works too), a search's
verdicts follow from its final value, so the transients and decks of another search order on the same
grid can be counted without ngspice. Compared, per table of 3 by 3 points searched side by side:
  now      every point is simulated at every step, closed or not (top, bottom, eight halvings)
  open     only the points still open are simulated, with the same decks and results
  bracket  the middle point alone on the full range, then the other eight from its grid index, doubling
           the step until the verdict turns and halving back, only open points simulated
Usage: python3 study/constraint_replay.py lib/heavyoxide_tt.lib [...]
"""
import re
import sys

RANGES = {"setup_rising": (-1.0, 2.0), "hold_falling": (-1.5, 2.0)}
STEPS = 8
GRID = 2 ** STEPS


def tables(text):
    """(cell, kind, values) of every constraint table, once per cell and set of values."""
    found, seen = [], set()
    for cell_match in re.finditer(r"^  cell \((\w+)\) \{(.*?)^  \}", text, re.M | re.S):
        cell, body = cell_match.groups()
        for timing in re.finditer(r"timing_type : (setup_rising|hold_falling);(.*?)\n      \}", body, re.S):
            kind, block = timing.groups()
            for values in re.findall(r"values \( \\\n(.*?)\);", block, re.S):
                numbers = tuple(float(v) for v in re.findall(r"-?[\d.]+(?:e-?\d+)?", values))
                if len(numbers) != 9:
                    raise SystemExit(f"constraint_replay: {cell} {kind} table of {len(numbers)} values")
                if (cell, kind, numbers) not in seen:
                    seen.add((cell, kind, numbers))
                    found.append((cell, kind, numbers))
    if not found:
        raise SystemExit("constraint_replay: no constraint table")
    return found


def index(kind, value):
    low, high = RANGES[kind]
    k = round((value - low) / (high - low) * GRID)
    if abs(low + k * (high - low) / GRID - value) > 2e-4:
        raise SystemExit(f"constraint_replay: {value} is off the search grid of {kind}")
    return k


def bisection(ks):
    """(transients now, transients open-only, decks) of one side-by-side search of least indices ks."""
    count = len(ks)
    now, open_, decks = 2 * count, 2 * count, 2
    lows = [0] * count
    highs = [GRID] * count
    active = [k > 0 for k in ks]
    for i, k in enumerate(ks):
        if k == 0:
            highs[i] = 0
    for _ in range(STEPS):
        if not any(active):
            break
        decks += 1
        now += count
        open_ += sum(active)
        for i, k in enumerate(ks):
            if active[i]:
                middle = (lows[i] + highs[i]) // 2
                if middle >= k:
                    highs[i] = middle
                else:
                    lows[i] = middle
    if highs != list(ks):
        raise SystemExit(f"constraint_replay: bisection gave {highs} for {ks}")
    return now, open_, decks


def gallop(k, start):
    """Probes of the search of least index k from a start index, doubling then halving."""
    probes, works = 1, start >= k
    if works:
        good, step = start, 1
        while True:
            if good == 0:
                return probes, 0
            probe = max(good - step, 0)
            probes += 1
            if probe >= k:
                good, step = probe, step * 2
            else:
                bad = probe
                break
    else:
        bad, step = start, 1
        while True:
            probe = min(bad + step, GRID)
            probes += 1
            if probe >= k:
                good = probe
                break
            bad, step = probe, step * 2
    while good - bad > 1:
        middle = (good + bad) // 2
        probes += 1
        if middle >= k:
            good = middle
        else:
            bad = middle
    return probes, good


def main(paths):
    totals = {"now": [0, 0], "open": [0, 0], "bracket": [0, 0]}
    count = 0
    for path in paths:
        for cell, kind, values in tables(open(path).read()):
            ks = [index(kind, v) for v in values]
            now, open_, decks = bisection(ks)
            middle_now, middle_open, middle_decks = bisection([ks[4]])
            probes = [gallop(k, ks[4]) for i, k in enumerate(ks) if i != 4]
            if any(found != k for (_, found), k in zip(probes, [k for i, k in enumerate(ks) if i != 4])):
                raise SystemExit(f"constraint_replay: gallop missed in {cell}")
            totals["now"][0] += now
            totals["now"][1] += decks
            totals["open"][0] += open_
            totals["open"][1] += decks
            totals["bracket"][0] += middle_open + sum(p for p, _ in probes)
            totals["bracket"][1] += middle_decks + max(p for p, _ in probes)
            count += 1
    print(f"{count} tables of 3 by 3 points")
    for name, (transients, decks) in totals.items():
        print(f"{name}: {transients} transients in {decks} decks")


if __name__ == "__main__":
    main(sys.argv[1:])

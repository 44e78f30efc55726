"""ngspice's "Total analysis time" against the CPU of its process: one share piece twice on one core at once,
and once alone on another core, at ss on the netlist of signoff extract.

Run from the project root after make lib: python3 study/analysis_timer.py [CORE_SHARED CORE_ALONE]
"""
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from heavyoxide.characterize.spice import execute, spiceinit  # noqa: E402

FOLDER = Path("build/study/analysis_timer")
NETLIST = Path("build/extracted/hvd_sum.spice").resolve()
DECK = Path("benches/share_hvd_sum_0.sp")


def run(name, core):
    folder = FOLDER / name
    folder.mkdir(parents=True, exist_ok=True)
    title, body = DECK.read_text().split("\n", 1)
    (folder / "run.sp").write_text(f'{title}\n.include "{(FOLDER / "header.spice").resolve()}"\n'
                                   f'.include "{NETLIST}"\n{body}')
    spiceinit(folder)
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    start = time.monotonic()
    code, cpu = execute(["taskset", "-c", str(core), "ngspice", "-b", "run.sp"], folder, environment, log="run.log")
    wall = time.monotonic() - start
    found = re.search(r"Total analysis time \(seconds\) = (\S+)", (folder / "run.log").read_text())
    if code or not found:
        sys.exit(f"analysis_timer: {name} failed")
    return f"{name}: CPU {cpu:.1f} s, wall {wall:.1f} s, analysis time {float(found[1]):.1f} s"


def main():
    shared, alone = (int(core) for core in sys.argv[1:3]) if len(sys.argv) == 3 else (7, 6)
    if not NETLIST.is_file():
        sys.exit(f"analysis_timer: {NETLIST} is missing")
    FOLDER.mkdir(parents=True, exist_ok=True)
    (FOLDER / "header.spice").write_text(".lib cornerMOShv.lib mos_ss\n.option seed=1\n.temp 125\n.param vdd=3\n")
    with ThreadPoolExecutor(3) as pool:
        for line in pool.map(lambda job: run(*job), [("shared_a", shared), ("shared_b", shared), ("alone", alone)]):
            print(line)


if __name__ == "__main__":
    main()

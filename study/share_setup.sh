#!/bin/bash
# Charge sharing of hvd_carry against the time from the operands' change to EVAL rising, at ss, on the
# netlist of signoff extract: every pair of its full list, with the share deck's timing but for the
# period and the time at which the operands move.
# Usage, from the project root after make views lib: bash study/share_setup.sh [FOLDER]
set -euo pipefail
folder=${1:-build/study/share_setup}
netlist=$(pwd)/build/extracted/hvd_carry.spice
[ -f "$netlist" ] || { echo "share_setup: $netlist is missing" >&2; exit 1; }
mkdir -p "$folder"
export PDK=ihp-sg13g2 root=$(pwd)

# PERIOD_NS HIGH_NS DATA_NS: the operands move DATA_NS into the first cycle, the second EVAL rises at PERIOD_NS + 1
for timing in "10 5 8" "7 5 6" "6 3 5.5"; do
  set -- $timing
  run=$folder/p$1_d$3
  mkdir -p "$run"
  cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$run/"
  python3 - "$run/body.sp" "$1" "$2" "$3" <<'PY'
import sys
from heavyoxide import benches
period, high, data = map(float, sys.argv[2:5])
benches.PERIOD_NS, benches.HIGH_NS, benches.DATA_NS = period, high, data
pairs = benches.full_pairs("hvd_carry")
# the worst pair at ss: A=0, B=1, then A=0, B=0 with the carry in on C1I
worst = next(k for k, (_, first, second) in enumerate(pairs)
             if (first["A"], first["B"], second["A"], second["B"], second["C1I"]) == (0, 1, 0, 0, 1) and not first["C1I"]
             and not first["C0I"])
lines = benches.share_text(pairs, None).split("\n")
at = next(k for k, line in enumerate(lines) if line.startswith("tran "))
lines.insert(at, f"save v(x{worst}.rb) v(x{worst}.t)")
probes = [("before", data - 0.05), ("after", data + 0.3), ("eval", period + 1 - 0.01)]
end = lines.index(".endc")
lines[end:end] = [f"meas tran rb_{name} FIND v(x{worst}.rb) AT={t:g}n" for name, t in probes] + \
                 [f'echo "rb of {worst} {name} = $&rb_{name}"' for name, _ in probes]
open(sys.argv[1], "w").write("\n".join(lines))
PY
  { head -1 "$run/body.sp"
    echo ".lib cornerMOShv.lib mos_ss"
    echo ".param vdd=3.0"
    echo ".temp 125"
    echo ".option num_threads=1"
    echo ".include $netlist"
    tail -n +2 "$run/body.sp"; } > "$run/deck.sp"
  (cd "$run" && ngspice -b deck.sp > run.log 2>&1)
  echo "operands move $(python3 -c "print(f'{$1 + 1 - $3:g}')") ns before EVAL: $(SIGNOFF_DIR=$run python3 -m heavyoxide.benches post pairs | tr '\n' ' ')"
  grep "^rb of" "$run/run.log"
done

#!/bin/bash
# The pair of finding 15 on hvd_and8_nora as extracted, with and without MDISM, the predischarge of m.
# Usage, from the project root after make views lib: bash study/and8_series_node.sh [FOLDER]
set -euo pipefail
folder=${1:-build/study/series_node}
netlist=$(pwd)/build/extracted/hvd_and8_nora.spice
[ -f "$netlist" ] || { echo "and8_series_node: $netlist is missing" >&2; exit 1; }
mkdir -p "$folder"
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$folder/"

# CELL WITHOUT MDISM: the nmos from m to VSS gated by eb
grep -q '^X[0-9]* VSS eb m VSS ' "$netlist" || { echo "and8_series_node: no MDISM in $netlist" >&2; exit 1; }
sed -e '/^X[0-9]* VSS eb m VSS /d' -e 's/^\.subckt hvd_and8_nora /.subckt hvd_and8_open /' \
    -e 's/^\.ends.*/.ends hvd_and8_open/' "$netlist" > "$folder/open.spice"

# DECK: instance 0 as drawn, instance 1 without MDISM
python3 - "$folder/body.sp" <<'PY'
import sys
from heavyoxide import benches
deck = benches.share_text([("hvd_and8_nora", *benches.SERIES_NODE_PAIR)] * 2, None)
lines = deck.split("\n")[1:]
lines = [line.replace(" hvd_and8_nora", " hvd_and8_open") if line.startswith("X1 ") else line for line in lines]
open(sys.argv[1], "w").write("\n".join(lines))
PY

for corner in "tt 3.3 25" "ss 3.0 125" "ff 3.6 -40"; do
  set -- $corner
  { echo "hvd_and8_nora, finding 15 pair with and without MDISM at $1"
    echo ".lib cornerMOShv.lib mos_$1"
    echo ".param vdd=$2"
    echo ".temp $3"
    echo ".include $netlist"
    echo ".include open.spice"
    cat "$folder/body.sp"; } > "$folder/$1.sp"
  (cd "$folder" && PDK=ihp-sg13g2 ngspice -b "$1.sp" > "$1.log" 2>&1)
  echo "$1: $(grep -E '^glitch_[01]_y = ' "$folder/$1.log" | tr '\n' ' ')"
done

#!/bin/bash
# Full share pair list of hvd_and8_nora at tt on the netlist of signoff extract, outside CI.
# Usage, from the project root after make views lib: bash study/and8_pairs.sh WORKERS [FOLDER]
set -euo pipefail
workers=${1:?workers}
folder=${2:-build/benches/pairs}
size=1000
netlist=$(pwd)/build/extracted/hvd_and8_nora.spice
[ -f "$netlist" ] || { echo "and8_pairs: $netlist is missing" >&2; exit 1; }

python3 -m heavyoxide.benches pairs hvd_and8_nora --size $size --out "$folder"
for deck in "$folder"/hvd_and8_nora_pairs_*.sp; do
  run=${deck%.sp}
  mkdir -p "$run"
  cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$run/"
  { head -1 "$deck"
    echo ".lib cornerMOShv.lib mos_tt"
    echo ".param vdd=3.3"
    echo ".temp 25"
    echo ".option num_threads=1"
    echo ".include $netlist"
    tail -n +2 "$deck"; } > "$run/deck.sp"
done

# RUNS
export PDK=ihp-sg13g2 root=$(pwd)
ls -d "$folder"/hvd_and8_nora_pairs_*/ | xargs -P "$workers" -I{} bash -c \
  'cd {} && ngspice -b deck.sp > run.log 2>&1 && cd "$root" && SIGNOFF_DIR={} python3 -m heavyoxide.benches post pairs > {}/post.txt'
python3 -m heavyoxide.benches combine hvd_and8_nora --size $size "$folder"/hvd_and8_nora_pairs_*/post.txt

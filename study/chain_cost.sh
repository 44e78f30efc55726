#!/bin/bash
# Cost per device and simulated ns of the dynamic path of a tile (8 bits) and the macro (32 bits), on the
# netlists of signoff extract, one ngspice thread per run.
# Usage, from the project root after make views lib:
#   bash study/chain_cost.sh BITS CYCLES PERIOD_NS CORNER [random|ripple] [FOLDER]
set -euo pipefail
bits=${1:?bits}; cycles=${2:?cycles}; period=${3:?period_ns}; corner=${4:?corner}; operands=${5:-random}
folder=${6:-build/study/chain_cost}/${bits}_${corner}_${operands}
case $corner in
  tt) vdd=3.3; temp=25 ;;
  ss) vdd=3.0; temp=125 ;;
  ff) vdd=3.6; temp=-40 ;;
  *) echo "chain_cost: no corner $corner" >&2; exit 1 ;;
esac
for cell in hvd_pch hvd_carry hvd_sum hvd_cvalid hvd_and8_nora hvd_and4_domino; do
  [ -f "build/extracted/$cell.spice" ] || { echo "chain_cost: build/extracted/$cell.spice is missing" >&2; exit 1; }
done
mkdir -p "$folder"
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$folder/"
PYTHONPATH=. python3 study/chain_cost.py "$bits" "$cycles" "$period" $([ "$operands" = ripple ] && echo ripple) > "$folder/body.sp"
{ head -1 "$folder/body.sp"
  echo ".lib cornerMOShv.lib mos_$corner"
  echo ".param vdd=$vdd"
  echo ".temp $temp"
  echo ".option num_threads=1"
  for cell in hvd_pch hvd_carry hvd_sum hvd_cvalid hvd_and8_nora hvd_and4_domino; do
    echo ".include $(pwd)/build/extracted/$cell.spice"
  done
  tail -n +2 "$folder/body.sp"; } > "$folder/deck.sp"
cd "$folder"
PDK=ihp-sg13g2 OMP_NUM_THREADS=1 /usr/bin/time -f "cpu_s = %U" ngspice -b deck.sp > run.log 2> time.log || {
  echo "chain_cost: ngspice failed in $folder" >&2; exit 1; }
grep -qiE "^\s*(error|fatal)|timestep too small" run.log && { echo "chain_cost: ngspice error in $folder" >&2; exit 1; }
devices=$(sed -n 's/^devices = //p' run.log)
ns=$(sed -n 's/^simulated_ns = //p' run.log)
cpu=$(sed -n 's/^cpu_s = //p' time.log)
[ -n "$devices" ] && [ -n "$ns" ] && [ -n "$cpu" ] || { echo "chain_cost: no figures in $folder" >&2; exit 1; }
python3 -c "import sys; d, n, c = map(float, sys.argv[1:]); print(f'$bits bits $corner $operands: {d:.0f} devices, {n:g} ns, {c:.1f} CPU s, {1000 * c / d / n:.3f} ms per device per ns')" "$devices" "$ns" "$cpu"
grep "^completion" run.log

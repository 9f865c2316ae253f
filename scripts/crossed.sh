#!/usr/bin/env bash
# Runs the shortest testbench of each block at the crossed corners, outside the sign-off.
# The crossed corners are added to a copy of the configuration beside the locked ones.
# Each run leaves its printout in build/crossed/<bench>_<case>.txt and its tables in build/crossed/<bench>_<case>/.
# The hand testbenches of the divider and demux, the write path and ref_dac have no rows, so they run from a copy
# of the configuration with a bench entry each; their figures are read against the block's own design notes.
# The write path's deck walks its edges until a measure finds none, so that measure may fail.
set -euo pipefail
cd "$(dirname "$0")/.."
jobs=${JOBS:-4}
out=build/crossed
mkdir -p "$out"

config=$out/dq_slice.toml
cp signoff/dq_slice.toml "$config"
# the crossed corners: slow and cold, fast and hot at the low supply, passives against the devices
# (name, models, vdd, temperature, rfac and cfac)
corners=(
  "ss_cold ss 0.665 0 1.1"
  "ff_hot_low ff 0.665 100 0.9"
  "ff_passives_high ff 0.735 0 1.1"
  "ss_passives_low ss 0.665 100 0.9"
)
for entry in "${corners[@]}"; do
  read -r name process vdd temp passives <<< "$entry"
  printf '\n[[corner]]\nname = "%s"\nprocess = "%s"\nvdd = %s\ntemp = %s\nparams = {rfac = %s, cfac = %s, wire = 1.5e-16}\n' \
    "$name" "$process" "$vdd" "$temp" "$passives" "$passives" >> "$config"
done

cat >> "$config" <<'EOF'

[[bench]]
name = "demux"
deck = "testbench/demux_tb.sp"

[[bench]]
name = "tx"
deck = "testbench/tx_tb.sp"
may_fail = ["t"]

[[bench]]
name = "ref_dac"
deck = "testbench/ref_dac_tb.sp"
EOF

benches=(${BENCHES:-driver noise delay chain offset demux tx ref_dac})
cases=()
for entry in "${corners[@]}"; do cases+=("${entry%% *}"); done

runs=$out/runs.txt
: > "$runs"
for case in "${cases[@]}"; do
  for bench in "${benches[@]}"; do
    echo "$bench $case" >> "$runs"
  done
done

run_one() {
  local bench=$1 case=$2
  local log=build/crossed/${bench}_${case}.txt
  if signoff sim build/crossed/dq_slice.toml "$bench" --corner "$case" -j 1 \
      --out "build/crossed/${bench}_${case}" > "$log" 2>&1; then
    echo "$bench $case: ran"
  else
    echo "$bench $case: FAILED (exit $?), see $log"
  fi
}
export -f run_one

xargs -P "$jobs" -L 1 bash -c 'run_one "$@"' _ < "$runs" | tee "$out/summary.txt"
grep -h "^row " "$out"/*_*.txt | sort > "$out/rows.txt" || true
echo "rows judged at the crossed corners: $out/rows.txt"
if grep -q FAILED "$out/summary.txt"; then
  exit 1
fi

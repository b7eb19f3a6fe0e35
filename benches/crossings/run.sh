#!/usr/bin/env bash
# Each block's shortest bench at the crossing corners of benches/crossings/corners.toml,
# one run folder a run. Too long for CI; the table it prints is kept in doc/crossings.md.
set -euo pipefail
cd "$(dirname "$0")/../.."

CORNERS=${CORNERS:-"ss_cold_high ff_hot_low"}
JOBS=${JOBS:-4}
OUT=build/crossings
# block: bench (config)
RUNS=${RUNS:-"
rs_bitcell:snm:crossings
rs_bitcell,rs_header:hold:crossings
rs_header:retention:crossings
rs_header:startup:crossings
rs_senseamp:sa_offset:crossings
read_path:access:crossings
screen:screen:crossings
rs_slice:slice_access:slice_crossings
"}
mkdir -p "$OUT"

run_one() {
  local bench=$1 config=$2 corner=$3
  local folder=$OUT/$bench-$corner
  if timeout 3600 signoff sim -j 1 --out "$folder" "benches/crossings/$config.toml" "$bench" --corner "$corner" \
      >"$folder.log" 2>&1; then
    echo "done $bench $corner"
  else
    echo "FAILED $bench $corner (see $folder.log)"
  fi
}
export -f run_one
export OUT

make netlists layout >/dev/null
for entry in $RUNS; do
  IFS=: read -r block bench config <<<"$entry"
  for corner in $CORNERS; do
    echo "$bench $config $corner"
  done
done | xargs -P "$JOBS" -L 1 bash -c 'run_one "$0" "$1" "$2"'

# TABLE
echo "| block | bench | corner | figures | rows |"
echo "|---|---|---|---|---|"
for entry in $RUNS; do
  IFS=: read -r block bench config <<<"$entry"
  for corner in $CORNERS; do
    log=$OUT/$bench-$corner.log
    figures=$(grep -m1 "^$bench $corner:" "$log" | sed "s/^$bench $corner: //" || true)
    rows=$(grep "^row " "$log" | sed 's/ on the schematic//; s/^row //' | paste -sd ';' - || true)
    echo "| $block | $bench | $corner | ${figures:-no figures} | ${rows:-none} |"
  done
done

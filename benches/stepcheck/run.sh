#!/usr/bin/env bash
# Whole-macro benches with the normal step bound and with every bound halved, one run folder a
# run, so that a result which moves with the step shows up. Too long for CI; the table it
# prints is kept in doc/step_check.md.
set -euo pipefail
cd "$(dirname "$0")/../.."

BENCHES=${BENCHES:-"function access wakeup power"}
CORNERS=${CORNERS:-"sf_cold ss_cold"}
SCALES=${SCALES:-"1 0.5"}
JOBS=${JOBS:-4}
OUT=build/stepcheck
mkdir -p "$OUT"

run_one() {
  local bench=$1 corner=$2 scale=$3
  local folder=$OUT/$bench-$corner-$scale
  if RETSNAP_STEP=$scale timeout 7200 signoff sim -j 1 --out "$folder" signoff/retsnap.toml "$bench" --corner "$corner" \
      >"$folder.log" 2>&1; then
    echo "done $bench $corner $scale"
  else
    echo "FAILED $bench $corner $scale (see $folder.log)"
  fi
}
export -f run_one
export OUT

make netlists layout >/dev/null
for bench in $BENCHES; do
  for corner in $CORNERS; do
    for scale in $SCALES; do
      echo "$bench $corner $scale"
    done
  done
done | xargs -P "$JOBS" -L 1 bash -c 'run_one "$0" "$1" "$2"'

# TABLE
echo "| bench | corner | step scale | figures |"
echo "|---|---|---|---|"
for bench in $BENCHES; do
  for corner in $CORNERS; do
    for scale in $SCALES; do
      figures=$(grep -m1 "^$bench $corner:" "$OUT/$bench-$corner-$scale.log" | sed "s/^$bench $corner: //" || true)
      echo "| $bench | $corner | $scale | ${figures:-no figures} |"
    done
  done
done

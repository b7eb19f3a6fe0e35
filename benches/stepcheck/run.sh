#!/usr/bin/env bash
# Whole-macro benches with the normal step bound and with every bound halved, each in its own
# copy of the tree, so that a result which moves with the step shows up. Too long for CI.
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
  local copy=$OUT/$bench-$corner-$scale
  rm -rf "$copy"
  mkdir -p "$copy"
  rsync -a --exclude build --exclude .git ./ "$copy/"
  mkdir -p "$copy/build"
  cp -r build/xschem "$copy/build/"
  if (cd "$copy" && RETSNAP_STEP=$scale timeout 7200 signoff sim signoff/retsnap.toml "$bench" --corner "$corner") >"$copy.log" 2>&1; then
    echo "done $bench $corner $scale"
  else
    echo "FAILED $bench $corner $scale (see $copy.log)"
  fi
}
export -f run_one
export OUT

make netlists >/dev/null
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
      line=$(grep -m1 "^$bench $corner:" "$OUT/$bench-$corner-$scale.log" || echo "no figures")
      echo "| $bench | $corner | $scale | ${line#*: } |"
    done
  done
done

#!/usr/bin/env bash
# Retention window of rs_bitcell and rs_header. Writes doc/retention_window.md.
set -euo pipefail

here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
root=$(cd "$here/../.." && pwd)
work="$root/build/window"
doc="$root/doc/retention_window.md"
hold_min_mv=150
ret_max_na=700
corners="fs_hot sf_cold ff_hot"

# NETLISTS
make -s -C "$root" build/xschem/rs_bitcell.spice build/xschem/rs_header.spice
mkdir -p "$work"
cd "$work"
printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n' > .spiceinit

# BUTTERFLY SNM
# Columns: sweep fraction, qb of the cell with q forced, q of the cell with qb forced.
# The curves are rotated by 45 degrees, the larger diagonal gap of each lobe gives its square,
# and the smaller lobe is the SNM in mV.
snm() {
  awk -v vv="$1" '
    NR > 1 { n++; xa[n] = $1*vv; ya[n] = $2; xb[n] = $3; yb[n] = $1*vv }
    function at(u, us, ws, m,   i) {
      for (i = 1; i < m; i++)
        if ((us[i]-u)*(us[i+1]-u) <= 0)
          return (us[i+1] == us[i]) ? ws[i] : ws[i] + (ws[i+1]-ws[i])*(u-us[i])/(us[i+1]-us[i])
      return "none"
    }
    END {
      if (n < 10) { print "nan"; exit }
      r = sqrt(2)
      for (i = 1; i <= n; i++) {
        ua[i] = (xa[i]-ya[i])/r; wa[i] = (xa[i]+ya[i])/r
        ub[i] = (xb[i]-yb[i])/r; wb[i] = (xb[i]+yb[i])/r
      }
      upper = 0; lower = 0
      for (k = 0; k <= 4000; k++) {
        u = -vv/r + 2*vv/r*k/4000
        a = at(u, ua, wa, n); b = at(u, ub, wb, n)
        if (a == "none" || b == "none") continue
        d = (a-b)/r
        if (d > upper) upper = d
        if (-d > lower) lower = -d
      }
      printf "%.1f\n", 1000*((upper < lower) ? upper : lower)
    }' "$2"
}

# Ideal step inverters give square lobes of known size. The trips are given in both orders
# so that a swapped lobe or a maximum taken for a minimum shows.
check_snm() {
  local trip_a=$1 trip_b=$2 expect=$3 got
  awk -v ta="$trip_a" -v tb="$trip_b" 'BEGIN {
    print "frac qb q"
    for (i = 0; i <= 500; i++) { f = i/500; printf "%g %g %g\n", f, (f < ta) ? 1 : 0, (f < tb) ? 1 : 0 }
  }' > snm_check.dat
  got=$(snm 1.0 snm_check.dat)
  awk -v g="$got" -v e="$expect" 'BEGIN { exit !(g > e-5 && g < e+5) }' || {
    echo "snm check failed: trips $trip_a $trip_b gave $got mV, expected $expect" >&2; exit 1; }
}
check_snm 0.5 0.5 500
check_snm 0.3 0.5 300
check_snm 0.5 0.3 300
check_snm 0.6 0.45 400

# RUNS
# Two runs at a time, one thread each.
ngspice -b "$here/hold_fs_hot.spice" > hold_fs_hot.log 2>&1 &
ngspice -b "$here/hold_sf_cold.spice" > hold_sf_cold.log 2>&1 &
wait
ngspice -b "$here/leak_ff_hot.spice" > leak_ff_hot.log 2>&1 &
for c in $corners; do
  ngspice -b "$here/clamp_header_$c.spice" > "clamp_header_$c.log" 2>&1
  # Header nodes and the cell pattern at the level that the header alone reached.
  awk '$2 == "=" && $1 ~ /^(xhdr\.[a-z0-9_]+|vvdd)$/ { printf ".nodeset v(%s)=%s\n", $1, $3 }' \
    "clamp_header_$c.txt" > "clamp_nodeset_$c.spice"
  level=$(awk '$1 == "vvdd" { print $3 }' "clamp_header_$c.txt")
  [ -n "$level" ] || { echo "no header level at $c" >&2; exit 1; }
  sed "s/=1 /=$level /; s/=1\$/=$level/" "$here/array256_pattern.spice" >> "clamp_nodeset_$c.spice"
  ngspice -b "$here/clamp_array_$c.spice" > "clamp_array_$c.log" 2>&1
done
wait

# RESULTS
for c in fs_hot sf_cold; do
  : > "snm_$c.txt"
  for k in $(seq 0 16); do
    v=$(awk -v k="$k" 'BEGIN { printf "%.2f", 0.4 + 0.05*k }')
    [ -s "hold_${c}_$k.dat" ] || { echo "missing butterfly hold_${c}_$k.dat" >&2; exit 1; }
    echo "$v $(snm "$v" "hold_${c}_$k.dat")" >> "snm_$c.txt"
  done
done
[ "$(wc -l < leak_ff_hot.dat)" -eq 20 ] || { echo "leak_ff_hot.dat incomplete" >&2; exit 1; }
awk 'NR > 1 && ($3 < 0.8*$1 || $4 > 0.2*$1) { bad = 1 } END { exit bad }' leak_ff_hot.dat || {
  echo "array lost its pattern in leak_ff_hot" >&2; exit 1; }

declare -A clamp_v clamp_i clamp_h
for c in $corners; do
  line=$(grep '^RESULT' "clamp_array_$c.log" || true)
  [ -n "$line" ] || { echo "no clamp result at $c" >&2; exit 1; }
  read -r _ _ v im ih q1 q0 <<< "$line"
  awk -v v="$v" -v a="$q1" -v b="$q0" 'BEGIN { exit !(a > 0.8*v && b < 0.2*v) }' || {
    echo "cells lost their pattern at $c (q $q1, $q0 at VVDD $v)" >&2; exit 1; }
  clamp_v[$c]=$(awk -v x="$v" 'BEGIN { printf "%.3f", x }')
  clamp_i[$c]=$(awk -v x="$im" 'BEGIN { printf "%.1f", x }')
  clamp_h[$c]=$(awk -v x="$ih" 'BEGIN { printf "%.1f", x }')
done

# Lowest VVDD with the hold SNM at the design target, highest VVDD with the retention current
# (array plus the header's own VDD current) at the design target.
rise() { awk -v t="$2" '{ if (NR > 1 && pv < t && $2 >= t) { printf "%.3f", pv + ($1-pv)*(t-ps)/($2-ps); f = 1; exit } pv = $1; ps = $2 }
  END { if (!f) printf "none" }' "$1"; }
hold_fs=$(rise snm_fs_hot.txt "$hold_min_mv")
hold_sf=$(rise snm_sf_cold.txt "$hold_min_mv")
awk -v h="${clamp_h[ff_hot]}" 'NR > 1 { printf "%.3f %.1f\n", $1, $2 + h }' leak_ff_hot.dat | sort -n > ret_ff_hot.txt
ret_hi=$(awk -v t="$ret_max_na" '{ if (NR > 1 && pi <= t && $2 > t) { printf "%.3f", pv + ($1-pv)*(t-pi)/($2-pi); f = 1; exit } pv = $1; pi = $2 }
  END { if (!f) printf "above %.2f", pv }' ret_ff_hot.txt)
at() { awk -v x="$2" '{ if (NR > 1 && pv <= x && $1 >= x) { printf "%.0f", py + ($2-py)*(x-pv)/($1-pv); f = 1; exit } pv = $1; py = $2 }
  END { if (!f) printf "out of range" }' "$1"; }
snm_clamp_fs=$(at snm_fs_hot.txt "${clamp_v[fs_hot]}")
snm_clamp_sf=$(at snm_sf_cold.txt "${clamp_v[sf_cold]}")
ret_clamp=$(awk -v a="${clamp_i[ff_hot]}" -v b="${clamp_h[ff_hot]}" 'BEGIN { printf "%.0f", a + b }')
verdict() { awk -v x="$1" -v t="$2" -v s="$3" 'BEGIN { if (x == "out of range") print "not measured"; else if ((s > 0 && x+0 >= t) || (s < 0 && x+0 <= t)) print "met"; else print "missed" }'; }

# DOCUMENT
{
  echo "Generated by benches/window/run.sh; rerun it instead of editing this file."
  echo
  echo "# Retention window"
  echo
  echo "The window is the range of VVDD in power-down where a nominal rs_bitcell keeps a hold SNM of"
  echo "at least $hold_min_mv mV at fs_hot and sf_cold, and the retention current at ff_hot (1.98 V) stays"
  echo "at or below $ret_max_na nA. The retention current is I(VDDM) of 256 cells plus the VDD current of"
  echo "rs_header at code 100. All figures are from the schematic netlists in build/xschem."
  echo
  echo "## Window"
  echo
  echo "| Bound | VVDD (V) |"
  echo "|---|---|"
  echo "| hold SNM $hold_min_mv mV at fs_hot | $hold_fs |"
  echo "| hold SNM $hold_min_mv mV at sf_cold | $hold_sf |"
  echo "| retention current $ret_max_na nA at ff_hot | $ret_hi |"
  echo
  echo "The code 100 level must therefore lie above $hold_fs V at fs_hot and above $hold_sf V at sf_cold,"
  echo "and below the current bound at ff_hot. The clamp takes its level from VSS, so it lands at a"
  echo "different VVDD at each corner, and each corner is checked at its own level below."
  echo
  echo "## Clamp at code 100"
  echo
  echo "Settled VVDD comes from an operating point of rs_header and 256 cells with PD high, the"
  echo "checkerboard set by .nodeset and the pins driven by sky130_fd_sc_hd__buf_2."
  echo
  echo "| Corner | VVDD (V) | I(VDDM) (nA) | header VDD (nA) | check | value | result |"
  echo "|---|---|---|---|---|---|---|"
  echo "| fs_hot | ${clamp_v[fs_hot]} | ${clamp_i[fs_hot]} | ${clamp_h[fs_hot]} | hold SNM >= $hold_min_mv mV | $snm_clamp_fs mV | $(verdict "$snm_clamp_fs" "$hold_min_mv" 1) |"
  echo "| sf_cold | ${clamp_v[sf_cold]} | ${clamp_i[sf_cold]} | ${clamp_h[sf_cold]} | hold SNM >= $hold_min_mv mV | $snm_clamp_sf mV | $(verdict "$snm_clamp_sf" "$hold_min_mv" 1) |"
  echo "| ff_hot | ${clamp_v[ff_hot]} | ${clamp_i[ff_hot]} | ${clamp_h[ff_hot]} | retention current <= $ret_max_na nA | $ret_clamp nA | $(verdict "$ret_clamp" "$ret_max_na" -1) |"
  echo
  echo "## Sweeps"
  echo
  echo "Hold SNM is the butterfly with WL at VSS and the bitlines at VVDD (q forced and qb read, then"
  echo "qb forced and q read, largest square in the smaller lobe). The array current is taken with VVDD"
  echo "forced, every word line at VSS and each column's bitlines left floating, as in power-down."
  echo
  echo "| VVDD (V) | hold SNM fs_hot (mV) | hold SNM sf_cold (mV) | I(VDDM) ff_hot (nA) |"
  echo "|---|---|---|---|"
  join <(sort -k1,1 snm_fs_hot.txt) <(sort -k1,1 snm_sf_cold.txt) \
    | join - <(awk 'NR > 1 { printf "%.2f %.1f\n", $1, $2 }' leak_ff_hot.dat | sort -k1,1) -a 1 \
    | sort -n | awk '{ printf "| %s | %s | %s | %s |\n", $1, $2, $3, ($4 == "") ? "" : $4 }'
} > "$doc"
echo "wrote $doc"

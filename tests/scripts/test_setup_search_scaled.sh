#!/usr/bin/env bash
# Away from the design point the direct setup search scales with time_scale, and its sweep starts
# early enough to reach a least D-Q delay near a quarter period.
set -u
deck=tests/cases/setup_search_ideal_ff.sp
if [ ! -r build/models/tt.spice ]; then
  echo "build/models/tt.spice is missing (make netlists writes it)"
  exit 1
fi

work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
failures=0

# SCALE CLK_R D_R: prints the setup found, or nothing
setup_at() {
  local scale=$1 clk_r=$2 d_r=$3 log=$work/run_$1_$2_$3.log
  sed -e "s/^\.param time_scale = .*/.param time_scale = $scale/" -e "s/^\.param bench_period = .*/.param bench_period = {3n*$scale}/" \
    -e "s/^\.param clk_r = .*/.param clk_r = {$clk_r*$scale}/" -e "s/^\.param d_r = .*/.param d_r = {$d_r*$scale}/" "$deck" >"$work/deck.sp"
  OMP_NUM_THREADS=1 ngspice -b "$work/deck.sp" >"$log" 2>&1 && sed -n 's/^setup_rise_direct = //p' "$log"
}

# The ideal flop's delays and every time of the bench at twice the scale give twice the setup,
# within 1 %. The drivers' own delays do not scale, and at these scales they are negligible.
single=$(setup_at 1000 15k 1)
double=$(setup_at 2000 15k 1)
if [ -z "$single" ] || [ -z "$double" ] || ! awk -v a="$single" -v b="$double" 'BEGIN { exit !(b/a > 1.98 && b/a < 2.02) }'; then
  echo "FAILED: setups of '$single' s at time_scale 1000 and '$double' s at 2000 are not in the ratio 2"
  failures=$((failures + 1))
fi

# Data through 22 kohm (scaled) has its least D-Q delay at a source offset of about 0.27 of the
# period, beyond the 320 ps (scaled) where the sweep starts at the design point.
late=$(setup_at 1000 1 22k)
if [ -z "$late" ] || ! awk -v s="$late" 'BEGIN { exit !(s > 640e-9) }'; then
  echo "FAILED: the search at time_scale 1000 found a setup of '$late' s, not one beyond 640 ns"
  grep "^Error" "$work"/run_1000_1_22k.log | head -2
  failures=$((failures + 1))
fi

echo "$((2 - failures)) of 2 scaled searches as expected"
[ $failures -eq 0 ]

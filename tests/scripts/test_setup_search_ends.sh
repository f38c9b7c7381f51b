#!/usr/bin/env bash
# The direct setup search on an ideal flop whose least D-Q delay lies at either end of its coarse
# sweep must stop with the error that names that end.
set -u
deck=tests/cases/setup_search_ideal_ff.sp
if [ ! -r build/models/tt.spice ]; then
  echo "build/models/tt.spice is missing (make netlists writes it)"
  exit 1
fi

work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
failures=0

# CLK_R D_R MESSAGE
expect() {
  local clk_r=$1 d_r=$2 message=$3
  sed -e "s/^\.param clk_r = .*/.param clk_r = $clk_r/" -e "s/^\.param d_r = .*/.param d_r = $d_r/" "$deck" >"$work/deck.sp"
  if OMP_NUM_THREADS=1 ngspice -b "$work/deck.sp" >"$work/log" 2>&1; then
    echo "FAILED: clk_r=$clk_r d_r=$d_r passed the search"
    failures=$((failures + 1))
  elif ! grep -q "^Error: $message" "$work/log"; then
    echo "FAILED: clk_r=$clk_r d_r=$d_r did not stop with '$message':"
    grep "^Error" "$work/log" | head -3
    failures=$((failures + 1))
  fi
}

# A clock through 30 kohm samples late enough to capture at every offset down to -160 ps, and data
# through 22 kohm captures only at the first offset, 320 ps.
expect 30k 1 "the least D-Q delay lies at the latest data of the sweep, which every point captured"
expect 1 22k "the least D-Q delay lies at the earliest data of the sweep"

echo "$((2 - failures)) of 2 ends caught"
[ $failures -eq 0 ]

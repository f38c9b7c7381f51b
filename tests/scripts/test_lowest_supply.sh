#!/usr/bin/env bash
# The lowest-supply check must pass only for a cell that captures at its lowest supply and not 10 mV
# below it (or at the grid's floor, for kind 2), and must stop on a result it cannot confirm.
set -u
deck=tests/cases/lowest_supply_ideal_ff.sp
if [ ! -r build/models/tt.spice ]; then
  echo "build/models/tt.spice is missing (make netlists writes it)"
  exit 1
fi

work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
failures=0
cases=0

# CASE PARAMETERS... -- EXPECTED
# Parameters before -- go into the stand-in figures (NAME=VALUE, or -NAME to leave it out) and the
# case deck (works_above, transparent). EXPECTED is 1 or 0, the figure, or a message the run must
# stop with.
figures="time_scale=1 bench_period=3n pn_ratio=3.83 tt_ideal_lowest_v=1.2 tt_ideal_lowest_period=30n tt_ideal_below_v=1.19 tt_ideal_below_period=31n tt_ideal_lowest_kind=1"
expect() {
  local settings=() expected name value folder=$work/case$cases
  while [ "$1" != -- ]; do settings+=("$1"); shift; done
  expected=$2
  cases=$((cases + 1))
  mkdir -p "$folder"
  for pair in $figures; do
    name=${pair%%=*} value=${pair#*=}
    for setting in "${settings[@]}"; do
      [ "$setting" = "-$name" ] && value=
      [ "${setting%%=*}" = "$name" ] && value=${setting#*=}
    done
    [ -n "$value" ] && echo ".param $name = $value" >>"$folder/reported.spice"
  done
  sed -e "s#^\.include REPORTED#.include $folder/reported.spice#" "$deck" >"$folder/deck.sp"
  for setting in "${settings[@]}"; do
    case ${setting%%=*} in
      works_above | transparent) sed -i "s/^\.param ${setting%%=*} = .*/.param $setting/" "$folder/deck.sp" ;;
    esac
  done
  OMP_NUM_THREADS=1 ngspice -b "$folder/deck.sp" >"$folder/log" 2>&1
  local status=$?
  if [ "$expected" = 0 ] || [ "$expected" = 1 ]; then
    if [ $status -ne 0 ] || ! grep -q "^lowest_supply_confirmed = $expected$" "$folder/log"; then
      echo "FAILED: ${settings[*]} did not give lowest_supply_confirmed = $expected:"
      grep -E "^(Error|captured|lowest_supply_confirmed)" "$folder/log" | head -4
      failures=$((failures + 1))
    fi
  elif [ $status -eq 0 ] || ! grep -q "$expected" "$folder/log"; then
    echo "FAILED: ${settings[*]} did not stop with '$expected'"
    grep -i "error" "$folder/log" | head -3
    failures=$((failures + 1))
  fi
}

# Clean minimum at 1.20 V
expect works_above=1.195 -- 1
expect works_above=1.0 -- 0
expect works_above=1.25 -- 0
# At or below the floor, 1.20 V here, with no point below it
expect tt_ideal_lowest_kind=2 -tt_ideal_below_v -tt_ideal_below_period works_above=1.0 -- 1
expect tt_ideal_lowest_kind=2 -tt_ideal_below_v -tt_ideal_below_period works_above=1.25 -- 0
# Q that follows D shows the new value before the clock ramp starts
expect tt_ideal_lowest_kind=2 works_above=1.0 transparent=1 -- 0
# Results it cannot confirm, and missing or garbled figures
expect -tt_ideal_below_v -tt_ideal_below_period -- "the reported figures lack its point 10 mV below"
expect tt_ideal_below_v=1.18 -- "is not 10 mV below it"
expect tt_ideal_lowest_kind=3 -- "is of kind 3, not a clean minimum"
expect tt_ideal_lowest_kind=5 -- "is of kind 5, not a clean minimum"
expect -tt_ideal_lowest_kind -- "Undefined parameter \[tt_ideal_lowest_kind\]"
expect -tt_ideal_lowest_period -- "Undefined parameter \[tt_ideal_lowest_period\]"
expect tt_ideal_lowest_period=0 -- "has no lowest supply and period above"

# THE MSFF'S OWN DECK
# Its names reach the check: the MSFF captures at 1.8 V and at 1.79 V, and at the floor alone.
msff() {
  local kind=$1 expected=$2 folder
  cases=$((cases + 1))
  cp tests/fixtures/reported_tt_025C_1v80.spice "$work/msff_$kind.spice"
  printf '%s\n' ".param time_scale = 1" ".param bench_period = 3n" ".param tt_msff_lowest_v = 1.8" \
    ".param tt_msff_lowest_period = 3n" ".param tt_msff_lowest_kind = $kind" >>"$work/msff_$kind.spice"
  [ "$kind" = 1 ] && printf '%s\n' ".param tt_msff_below_v = 1.79" ".param tt_msff_below_period = 3.1n" >>"$work/msff_$kind.spice"
  folder=$(bash tests/scripts/direct_run.sh lowest_supply "$work/msff_$kind.spice")
  if [ "$(cat "$folder/exit")" != 0 ] || ! grep -q "^lowest_supply_confirmed = $expected$" "$folder/run.log"; then
    echo "FAILED: benches/lowest_supply.sp of kind $kind did not give lowest_supply_confirmed = $expected"
    grep -E "^(Error|captured|lowest_supply_confirmed)" "$folder/run.log" | head -4
    failures=$((failures + 1))
  fi
  rm -rf "$folder"
}
msff 1 0
msff 2 1

echo "$((cases - failures)) of $cases cases as expected"
[ $failures -eq 0 ]

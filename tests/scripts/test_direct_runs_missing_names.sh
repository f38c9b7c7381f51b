#!/usr/bin/env bash
# A direct run whose reported figures lack time_scale or bench_period must stop and name it, and
# one whose period over time_scale is not the 3 ns its times are laid out for must stop too.
set -u
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
failures=0
cases=0

# STAND-IN FIGURES WITHOUT ONE NAME
# NAME VALUE pairs that the stand-in holds unless a case drops one
names="time_scale 1 bench_period 3n dfxtp_power_leak 1e-10 msff_power_leak 1e-10 sdff_power_leak 1e-10 saff_power_leak 1e-10 tt_msff_lowest_v 1.8 tt_msff_lowest_period 3n tt_msff_lowest_kind 2"
stand_in() {
  local dropped=$1 file=$2 name value
  cp tests/fixtures/reported_tt_025C_1v80.spice "$file"
  set -- $names
  while [ $# -gt 0 ]; do
    name=$1 value=$2
    shift 2
    [ "$name" = "$dropped" ] && continue
    echo ".param $name = $value" >>"$file"
  done
}

# BENCH DROPPED MESSAGE
expect_stop() {
  local bench=$1 dropped=$2 message=$3 folder
  cases=$((cases + 1))
  stand_in "$dropped" "$work/reported_$dropped.spice"
  folder=$(bash tests/scripts/direct_run.sh "$bench" "$work/reported_$dropped.spice") || { failures=$((failures + 1)); return; }
  if [ "$(cat "$folder/exit")" = 0 ]; then
    echo "FAILED: $bench ran without $dropped"
    failures=$((failures + 1))
  elif ! grep -q "$message" "$folder/run.log"; then
    echo "FAILED: $bench stopped without '$message':"
    grep -i "error" "$folder/run.log" | head -3
    failures=$((failures + 1))
  fi
  rm -rf "$folder"
}

for bench in msff_setup_rise msff_timing ring pin_cap lowest_supply; do
  expect_stop "$bench" time_scale "Undefined parameter \[time_scale\]"
done
for bench in msff_setup_rise msff_timing lowest_supply; do
  expect_stop "$bench" bench_period "Undefined parameter \[bench_period\]"
done

# A 6 ns period at time_scale 1
cases=$((cases + 1))
stand_in none "$work/reported_6ns.spice"
sed -i 's/^\.param bench_period = 3n$/.param bench_period = 6n/' "$work/reported_6ns.spice"
folder=$(bash tests/scripts/direct_run.sh msff_timing "$work/reported_6ns.spice")
if [ "$(cat "$folder/exit")" = 0 ] || ! grep -q "^Error: the reported bench_period over time_scale is 6E-09 s" "$folder/run.log"; then
  echo "FAILED: msff_timing ran with a 6 ns period at time_scale 1"
  grep -i "error" "$folder/run.log" | head -3
  failures=$((failures + 1))
fi
rm -rf "$folder"

echo "$((cases - failures)) of $cases runs stopped as they must"
[ $failures -eq 0 ]

#!/usr/bin/env bash
# At time_scale 1 every direct run must print the figures it printed before its times were scaled.
# The benches run are the arguments, or one of each kind of deck.
set -u
expected=tests/cases/direct_runs_tt_025C_1v80.txt
benches=${*:-saff_timing msff_setup_rise msff_timing ring pin_cap}

work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

# STAND-IN FIGURES
# The reported figures of the design point, with the names that the scaled benches read.
cp tests/fixtures/reported_tt_025C_1v80.spice "$work/reported.spice"
cat >>"$work/reported.spice" <<'NAMES'
.param time_scale = 1
.param bench_period = 3n
.param dfxtp_power_leak = 1e-10
.param msff_power_leak = 1e-10
.param sdff_power_leak = 1e-10
.param saff_power_leak = 1e-10
NAMES

run_one() {
  local bench=$1 folder
  folder=$(bash tests/scripts/direct_run.sh "$bench" "$work/reported.spice") || return 1
  grep -E '^[a-z_0-9]+ = [^ ]+$' "$folder/run.log" | sed "s/^/$bench: /" >"$work/$bench.printed"
  cp "$folder/exit" "$work/$bench.exit"
  rm -rf "$folder"
}
export -f run_one
export work
printf '%s\n' $benches | xargs -P 2 -I{} bash -c 'run_one {}'

failures=0
for bench in $benches; do
  if ! grep -q "^$bench: " "$expected"; then
    echo "FAILED: $expected holds no figures of $bench"
    failures=$((failures + 1))
    continue
  fi
  if [ "$(cat "$work/$bench.exit" 2>/dev/null)" != 0 ]; then
    echo "FAILED: $bench exited with $(cat "$work/$bench.exit" 2>/dev/null)"
    failures=$((failures + 1))
  fi
  moved=$(grep "^$bench: " "$expected" | grep -vxFf "$work/$bench.printed")
  if [ -n "$moved" ]; then
    echo "FAILED: $bench no longer prints:"
    echo "$moved" | head -5
    failures=$((failures + 1))
  fi
done
count=$(wc -w <<<"$benches")
echo "$((count - failures)) of $count benches print their figures"
[ $failures -eq 0 ]

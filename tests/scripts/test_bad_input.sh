#!/usr/bin/env bash
# The command on bad settings and under signals: errors come before any job, with the
# setting, cell and corner named, and a killed run leaves no ngspice behind.
set -u
bin=${BIN:-build/cmake/node-settle}
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
export NODE_SETTLE_CACHE=$work/cache
checks=0
failed=0
this_failed=0

begin() {
  checks=$((checks + 1))
  this_failed=0
}

fail() {
  echo "FAILED: $*"
  [ $this_failed -eq 1 ] || failed=$((failed + 1))
  this_failed=1
}

# The project configuration with the MSFF alone at the design point, without the search and the
# V_low corner it ties, so no netlist of make netlists is needed, and with the sed expression, if
# any, applied.
variant() {
  local name=$1 expression=$2
  awk 'BEGIN { RS = ""; ORS = "\n\n" } (!/\[\[cell\]\]/ || /node_settle__msff_1/) && !/\[\[lowest\]\]/ && !/supply_of/' config/node-settle.toml |
    sed -e "$expression" > "$work/$name.toml"
  echo "$work/$name.toml"
}

# PID of the first ngspice whose parent is $1, or nothing.
ngspice_child() {
  local status
  for status in /proc/[0-9]*/status; do
    if grep -q '^Name:[[:space:]]*ngspice$' "$status" 2>/dev/null &&
       grep -q "^PPid:[[:space:]]*$1\$" "$status" 2>/dev/null; then
      basename "$(dirname "$status")"
      return
    fi
  done
}

alive() {
  local state
  state=$(awk '{ print $3 }' "/proc/$1/stat" 2>/dev/null) || return 1
  [ -n "$state" ] && [ "$state" != Z ] && [ "$state" != X ]
}

# Plan on the configuration $1 must fail with a message that matches $2.
plan_fails() {
  begin
  if "$bin" --config "$1" plan --count > "$work/out" 2>&1; then
    fail "plan accepted $3"
  elif ! grep -q -- "$2" "$work/out"; then
    fail "plan did not name $3: $(cat "$work/out")"
  fi
}

# Run on the configuration $1 must fail before any ngspice job, with a message that matches $2.
run_stops() {
  begin
  local failed_before
  failed_before=$(ls build/failed 2>/dev/null | wc -l)
  if "$bin" --config "$1" run -j 2 > "$work/out" 2>&1; then
    fail "run accepted $3"
  elif [ -e "$work/cache" ] || [ "$(ls build/failed 2>/dev/null | wc -l)" -ne "$failed_before" ]; then
    fail "run with $3 reached ngspice"
  elif ! grep -q -- "$2" "$work/out"; then
    fail "run did not name $3: $(cat "$work/out")"
  fi
}

# BAD SETTINGS FOUND BEFORE THE FIRST JOB
config=$(variant period 's/^period_ns = 3.0/period_ns = -3/')
plan_fails "$config" 'period_ns must be positive' "period_ns = -3"

run_stops "$config" 'period_ns must be positive' "period_ns = -3"

config=$(variant rounds 's/^gain_tolerance = 0.05/&\ngain_rounds = 0/')
plan_fails "$config" 'node-settle: .*\[bench\]: gain_rounds must be at least 1' "gain_rounds = 0"

# A corner whose section the kit lacks stops the run before its first job.
config=$(variant nokit '')
printf '\n[[corner]]\nname = "nokit_025C_1v80"\nprocess = "nokit"\nvdd = 1.8\ntemp = 25\n' >> "$config"
plan_fails "$config" 'corner nokit_025C_1v80.*no section nokit' "a corner whose kit section is missing"
run_stops "$config" 'corner nokit_025C_1v80.*no section nokit' "a corner whose kit section is missing"

# A process that the kit has but the corner code lacks stops plan and run before any job, and
# leaves the reports and the reported values as they were.
outputs() {
  local file
  for file in reports/study_bench.md reports/study_bench.csv build/study_bench/reported.spice build/study_bench/config; do
    if [ -e "$file" ]; then sha256sum "$file"; else echo "absent $file"; fi
  done
}
config=$(variant ll '')
printf '\n[[corner]]\nname = "ll_025C_1v80"\nprocess = "ll"\nvdd = 1.8\ntemp = 25\n' >> "$config"
plan_fails "$config" 'll.toml: corner ll_025C_1v80: process ll has no corner code' "a corner whose process has no code"
outputs_before=$(outputs)
run_stops "$config" 'll.toml: corner ll_025C_1v80: process ll has no corner code' "a corner whose process has no code"
begin
[ "$(outputs)" = "$outputs_before" ] || fail "a run with a process that has no code changed the reports or reported.spice"

# Load copies below one fail with the file and key, and one copy is accepted.
config=$(variant copies0 's/^load_copies = 4$/load_copies = 0/')
plan_fails "$config" 'copies0.toml \[bench\]: load_copies must be at least 1, not 0' "load_copies = 0"
begin
config=$(variant copies1 's/^load_copies = 4$/load_copies = 1/')
grep -q '^load_copies = 1$' "$config" || fail "the variant did not set load_copies = 1"
"$bin" --config "$config" plan --count > "$work/out" 2>&1 || fail "plan refused load_copies = 1: $(cat "$work/out")"

config=$(variant netlist 's|^netlist = "cells/node_settle__msff_1.spice"|netlist = "cells/node_settle__absent_1.spice"|')
plan_fails "$config" 'corner tt_025C_1v80, cell msff: netlist .*node_settle__absent_1.spice not found' \
  "a missing netlist with its cell and corner"

# A cell netlist that would change the bench, or a device parameter that ngspice would ignore,
# stops the plan and the run before the first job, naming the file, line, device and cell.
for fault in 'msff_ww.spice line 8: Xclk_inv_p has parameter ww' 'msff_foo.spice line 39: Xout_n has parameter foo' \
             'msff_options.spice line 1: .options outside any .subckt'; do
  file=${fault%% line*}
  config=$(variant "${file%.spice}" "s|^netlist = \"cells/node_settle__msff_1.spice\"|netlist = \"tests/cases/$file\"|")
  plan_fails "$config" "corner tt_025C_1v80, cell msff: .*$fault" "$file"
done
run_stops "$config" 'cell msff: .*msff_options.spice line 1: .options outside any .subckt' "an .options line in a netlist"

config=$(variant kit_foo '')
printf '\n[[cell]]\nname = "sky130_fd_sc_hd__dfxtp_1"\ntag = "dfxtp_plain"\nnetlist = "tests/cases/kit_dfxtp_foo.spice"\nview = "plain"\n' >> "$config"
plan_fails "$config" 'cell dfxtp_plain: .*kit_dfxtp_foo.spice line 21: X19 has parameter foo' "foo=3 on a kit device"

begin
config=$(variant hot '')
printf '\n[[corner]]\nname = "tt_150C_1v80"\nprocess = "tt"\nvdd = 1.8\ntemp = 150\n' >> "$config"
if ! "$bin" --config "$config" plan --count > "$work/out" 2>&1; then
  fail "plan failed at 150 C: $(cat "$work/out")"
elif ! grep -q 'warning: corner tt_150C_1v80 is at 150 C, outside the -40 to 125 C' "$work/out"; then
  fail "no warning at 150 C: $(cat "$work/out")"
fi

# A KILLED RUN LEAVES NO NGSPICE
for signal in KILL TERM; do
  begin
  rm -rf "$work/cache"
  config=$(variant run '')
  "$bin" --config "$config" run -j 1 > "$work/run.out" 2>&1 &
  run=$!
  child=""
  for _ in $(seq 400); do
    child=$(ngspice_child "$run")
    [ -n "$child" ] && break
    sleep 0.025
  done
  if [ -z "$child" ]; then
    fail "SIG$signal: no ngspice started"
    kill -KILL "$run" 2>/dev/null
    wait "$run" 2>/dev/null
    continue
  fi
  kill "-$signal" "$run"
  wait "$run" 2>/dev/null
  for _ in $(seq 400); do
    alive "$child" || break
    sleep 0.025
  done
  if alive "$child"; then
    fail "SIG$signal: ngspice $child outlived its run"
    kill -KILL "$child"
  fi
  if [ "$signal" = TERM ] && ! grep -q 'ended by SIGTERM' "$work/run.out"; then
    fail "SIGTERM: the run did not say how it ended: $(cat "$work/run.out")"
  fi
done

echo "$((checks - failed)) passed, $failed failed"
[ $failed -eq 0 ]

#!/usr/bin/env bash
# A run with a corner where a cell cannot capture, or with a job that fails, still reports every
# figure that was made. Design point results come from the project's cache where a run left them.
set -u
bin=${BIN:-build/cmake/node-settle}
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
checks=0
failed=0

check() {
  checks=$((checks + 1))
  if ! eval "$2"; then
    echo "FAILED: $1"
    failed=$((failed + 1))
  fi
}

# The project configuration with the MSFF alone, and the given text appended.
variant() {
  local name=$1
  awk 'BEGIN { RS = ""; ORS = "\n\n" } !/\[\[cell\]\]/ || /node_settle__msff_1/' config/node-settle.toml > "$work/$name.toml"
  cat >> "$work/$name.toml"
  echo "$work/$name.toml"
}

# Runs that configuration into $work/NAME, setting status and report.
run_variant() {
  local name=$1 config
  config=$(variant "$name")
  "$bin" --config "$config" run -j 2 --out "$work/$name" > "$work/$name.log" 2>&1
  status=$?
  report=$work/$name/study_bench.md
}

# LOW SUPPLY
# At 0.5 V with the 1.8 V period the MSFF captures at no offset. That is a finding, and the design
# point's figures stand beside it.
run_variant low <<'TOML'
[[corner]]
name = "tt_025C_0v50"
process = "tt"
vdd = 0.5
temp = 25
TOML
check "the low-supply run exits 0 (it exited $status)" '[ $status -eq 0 ]'
check "the low-supply run writes its report" '[ -s "$report" ]'
check "the report lists the finding at 0.5 V" \
  'grep -q "node_settle__msff_1 (own) did not capture: at tt_025C_0v50, rising data: at no offset" "$report"'
check "the finding says that the drivers did not switch the pins" 'grep -q "the cell was not driven at this supply" "$report"'
check "the design point keeps its setup figures" \
  'awk "/^## tt_025C_1v80/,/^## tt_025C_0v50/" "$report" | grep -Eq "^\| node_settle__msff_1 +\| own +\| rise +\| +[0-9.]+ \|"'
check "nothing is marked failed" '! grep -Eq "Failed jobs|\| failed" "$report"'
check "the reported figures hold the design point" 'grep -q "^.param tt_025C_1v80_msff_setup_rise = " "$work/low/reported.spice"'
check "the reported figures leave out the corner without capture" '! grep -q "tt_025C_0v50_msff_setup_rise" "$work/low/reported.spice"'

# A direct run reads the design point's figures, and one that selects the corner without them stops
# there with the names it lacks. The corner code goes after the deck, where signoff writes it.
direct() {
  printf '* direct run\n.include %s\n.csparam setup = {msff_setup_rise}\nv1 a 0 1\nr1 a 0 1\n.control\necho "setup $&setup"\nop\n.endc\n%s\n.end\n' \
    "$work/low/reported.spice" "$1" > "$work/direct.sp"
  OMP_NUM_THREADS=1 ngspice -b "$work/direct.sp" > "$work/direct.log" 2>&1
}
direct ""
status=$?
check "a direct run at the design point reads its figure (exit $status)" '[ $status -eq 0 ] && grep -q "^setup [0-9]" "$work/direct.log"'
direct ".param corner_code = 10500298"
status=$?
check "a direct run at the corner without figures stops (exit $status)" \
  '[ $status -ne 0 ] && grep -q "Error: the reported figures at tt_025C_0v50 lack .*msff_setup_rise" "$work/direct.log"'

# A FAILED JOB
# A plain-view cell whose device lacks a node fails in ngspice. The run fails, after reporting the
# MSFF and naming the kept deck of the failed job.
run_variant broken <<'TOML'
[[cell]]
name = "broken_device_cell"
tag = "broken"
netlist = "tests/cases/broken_device_cell.spice"
view = "plain"
TOML
check "the run with a failed job exits 1 (it exited $status)" '[ $status -eq 1 ]'
check "the run with a failed job still writes its report" '[ -s "$report" ]'
check "the MSFF's figures are reported" 'grep -Eq "^\| node_settle__msff_1 +\| own +\| rise +\| +[0-9.]+ \|" "$report"'
check "the broken cell's figures are marked failed" 'grep -Eq "^\| broken_device_cell +\| plain +\| rise +\| +failed +\|" "$report"'
check "the report names the failed job's kept deck" \
  'grep -Eq "^- broken_device_cell \(plain\): the sizing job of broken at tt_025C_1v80 failed \(deck build/failed/[^ ]+/deck.sp\)" "$report"'
deck=$(grep -Eo "build/failed/[^ ]+/deck.sp" "$report" | head -1)
check "the kept deck exists" '[ -n "$deck" ] && [ -s "$deck" ]'
check "stderr names the failure" 'grep -q "1 job(s) failed" "$work/broken.log"'
check "the reported figures hold the MSFF and not the broken cell" \
  'grep -q "^.param tt_025C_1v80_msff_setup_rise = " "$work/broken/reported.spice" && ! grep -q "_broken_" "$work/broken/reported.spice"'
[ -n "$deck" ] && rm -rf "$(dirname "$deck")"

echo "$((checks - failed)) passed, $failed failed"
[ $failed -eq 0 ]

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

# The project configuration with the MSFF alone, and the given text appended. With a second
# argument the design point benches the MSFF alone among the cells the text adds.
variant() {
  local name=$1 alone=${2:-}
  awk 'BEGIN { RS = ""; ORS = "\n\n" } (!/\[\[cell\]\]/ || /node_settle__msff_1/) && !/\[\[lowest\]\]/ && !/supply_of/' config/node-settle.toml |
    if [ -n "$alone" ]; then sed 's/^temp = 25$/temp = 25\ncells = ["msff"]/'; else cat; fi > "$work/$name.toml"
  cat >> "$work/$name.toml"
  echo "$work/$name.toml"
}

# Runs that configuration into $work/NAME, setting status and report.
run_variant() {
  local name=$1 config
  config=$(variant "$name" "${2:-}")
  "$bin" --config "$config" run -j 2 --out "$work/$name" > "$work/$name.log" 2>&1
  status=$?
  report=$work/$name/study_bench.md
}

# A CELL THAT CAPTURES NOWHERE
# The bench's period follows the ring, and the MSFF captures at every supply where the ring runs. An
# ideal flop whose data passes 350 ps of RC captures only with data 450 ps ahead of the clock, and
# the 1.8 V sweep starts 400 ps ahead, so at ff 1.8 V it captures at no offset. That is a finding,
# and the design point, which benches the MSFF alone, keeps its figures beside it.
run_variant low alone <<'TOML'
[[cell]]
name = "node_settle__late_data_1"
tag = "late"
netlist = "tests/cases/late_data_ff.spice"
view = "extracted"

[[corner]]
name = "ff_025C_1v80"
process = "ff"
vdd = 1.8
temp = 25
cells = ["late"]
TOML
check "the run with a finding exits 0 (it exited $status)" '[ $status -eq 0 ]'
check "the run with a finding writes its report" '[ -s "$report" ]'
check "the report lists the finding at ff 1.8 V" \
  'grep -q "node_settle__late_data_1 (extracted) did not capture: at ff_025C_1v80, rising data captured at no offset" "$report"'
check "the finding says that Q kept its stored value" 'grep -q "so it kept the stored 0" "$report"'
check "the design point keeps its setup figures" \
  'awk "/^## tt_025C_1v80/,/^## ff_025C_1v80/" "$report" | grep -Eq "^\| node_settle__msff_1 +\| own +\| rise +\| +[0-9.]+ \|"'
check "nothing is marked failed" '! grep -Eq "Failed jobs|\| failed" "$report"'
check "the reported figures hold the design point" 'grep -q "^.param tt_025C_1v80_msff_setup_rise = " "$work/low/reported.spice"'
check "the reported figures leave out the corner without capture" '! grep -q "ff_025C_1v80_late_setup_rise" "$work/low/reported.spice"'

# A direct run selects its corner by corner_code's process and temperature and by its own vdd, which
# signoff writes after the deck. Each corner here lacks a cell, so a run at either stops and says why:
# at the design point the cells list leaves the late flop out, and at ff no cell captured, so the
# corner lacks even the minimum inverter's capacitance.
direct() {
  printf '* direct run\n.include %s\n.csparam setup = {msff_setup_rise}\nv1 a 0 1\nr1 a 0 1\n.control\necho "setup $&setup"\nop\n.endc\n.param vdd = 1.8\n%s\n.end\n' \
    "$work/$2/reported.spice" "$1" > "$work/direct.sp"
  OMP_NUM_THREADS=1 ngspice -b "$work/direct.sp" > "$work/direct.log" 2>&1
}
direct "" low
status=$?
check "a direct run at the design point stops on the cell it does not bench (exit $status)" \
  '[ $status -ne 0 ] && grep -q "Error: tt_025C_1v80 does not bench late, which its cells list leaves out" "$work/direct.log"'
direct ".param corner_code = 21800298" low
status=$?
check "a direct run at the corner without figures stops (exit $status)" \
  '[ $status -ne 0 ] && grep -q "Error: the reported figures at ff_025C_1v80 lack min_inverter_cap, because a cell did not capture there" "$work/direct.log"'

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
# The plain netlist's figures are never reported, so the design point is whole and a direct run there
# reads the MSFF's figure.
direct "" broken
status=$?
check "a direct run at the design point reads its figure (exit $status)" '[ $status -eq 0 ] && grep -q "^setup [0-9]" "$work/direct.log"'
[ -n "$deck" ] && rm -rf "$(dirname "$deck")"

echo "$((checks - failed)) passed, $failed failed"
[ $failed -eq 0 ]

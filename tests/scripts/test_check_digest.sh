#!/usr/bin/env bash
# The digest check on recorded reports with a stand-in for node-settle, then on the real
# command with a report written from its own digest.
set -u
check=scripts/check-digest.sh
cases=tests/cases
fake=$cases/digest_bin.sh
bin=${BIN:-build/cmake/node-settle}
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
checks=0
failures=0

# expect pass|fail MODE REPORT [BIN CONFIG]: MODE is the stand-in's DIGEST_BIN.
expect() {
  local want=$1 mode=$2 report=$3 command=${4:-$fake} config=${5:-config/node-settle.toml}
  checks=$((checks + 1))
  DIGEST_BIN=$mode "$check" "$command" "$config" "$report" > "$work/out" 2> "$work/err"
  local got=$?
  if [ "$want" = pass ] && { [ $got -ne 0 ] || [ "$(wc -l < "$work/out")" -ne 1 ]; }; then
    echo "FAILED: $report ($mode) should pass: $(cat "$work/out" "$work/err")"
    failures=$((failures + 1))
  elif [ "$want" = fail ] && { [ $got -eq 0 ] || [ ! -s "$work/err" ]; }; then
    echo "FAILED: $report ($mode) should fail with a message: $(cat "$work/out")"
    failures=$((failures + 1))
  fi
}

# RECORDED REPORTS
expect pass digest "$cases/digest_report_equal.md"
expect fail digest "$cases/digest_report_other.md"
expect fail digest "$cases/digest_report_does_not_exist.md"
expect fail digest "$cases/digest_report_no_line.md"
expect fail digest "$cases/digest_report_two_lines.md"
expect fail digest "$cases/digest_report_short.md"
expect fail fail "$cases/digest_report_equal.md"
expect fail noisy "$cases/digest_report_equal.md"

# A different digest names both
checks=$((checks + 1))
"$check" "$fake" config/node-settle.toml "$cases/digest_report_other.md" 2> "$work/err"
if ! grep -q 'digest_report_other.md' "$work/err" ||
   ! grep -q 6ab3c58675a7e560c360b8e3de80969af82cd4b58ed2ba9702c75f55d4097add "$work/err" ||
   ! grep -q bc799ce1f0dbe33a73460889406459d5737412adb3a326d3849a913d79a8e529 "$work/err"; then
  echo "FAILED: a different digest does not name the report and both digests: $(cat "$work/err")"
  failures=$((failures + 1))
fi

# THE REAL COMMAND
# The MSFF alone, so no netlist of make netlists is needed.
awk 'BEGIN { RS = ""; ORS = "\n\n" } (!/\[\[cell\]\]/ || /node_settle__msff_1/) && !/\[\[lowest\]\]/ && !/supply_of/' config/node-settle.toml > "$work/msff.toml"
if digest=$("$bin" --config "$work/msff.toml" plan --digest); then
  sed "s/^Input digest .*/Input digest (node-settle plan --digest): \`$digest\`/" "$cases/digest_report_equal.md" \
    > "$work/current.md"
  expect pass real "$work/current.md" "$bin" "$work/msff.toml"
  expect fail real "$cases/digest_report_equal.md" "$bin" "$work/msff.toml"
else
  checks=$((checks + 1))
  echo "FAILED: $bin plan --digest failed"
  failures=$((failures + 1))
fi

echo "$((checks - failures)) passed, $failures failed"
[ $failures -eq 0 ]

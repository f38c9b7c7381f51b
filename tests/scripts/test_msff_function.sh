#!/usr/bin/env bash
# Runs the MSFF function deck and fails unless every cycle captured the expected value.
set -u
deck=${1:-tests/cases/msff_function.sp}
want=8

if [ ! -r build/models/tt.spice ]; then
  echo "build/models/tt.spice is missing (make netlists writes it)"
  exit 1
fi

log=$(mktemp)
trap 'rm -f "$log"' EXIT
if ! OMP_NUM_THREADS=1 ngspice -b "$deck" >"$log" 2>&1; then
  echo "ngspice failed on $deck"
  tail -20 "$log"
  exit 1
fi
if grep -q -i "error" "$log"; then
  grep -i "error" "$log" | head
  exit 1
fi

records=$(grep -c '^NS ' "$log")
good=$(grep '^NS ' "$log" | awk '{
  for (i = 2; i <= NF; i++) { split($i, pair, "="); value[pair[1]] = pair[2] }
  if (value["expected"] != "" && value["expected"] == value["captured"]) print }' | wc -l)
echo "$deck: $good of $records cycles as expected ($want required)"
[ "$records" -eq $want ] && [ "$good" -eq $want ]

#!/usr/bin/env bash
# Runs a function deck and fails unless every cycle captured the expected value and passed the deck's other checks.
set -u
deck=${1:?usage: test_function.sh DECK}
want=$(sed -n 's/^\*@ records //p' "$deck" 2>/dev/null)
if [ -z "$want" ]; then
  echo "$deck has no records line"
  exit 1
fi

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

# keys a deck does not print are not checked
checked=$(grep '^NS ' "$log" | awk '{
  split("", value)
  for (i = 2; i <= NF; i++) { split($i, pair, "="); value[pair[1]] = pair[2] }
  good = value["expected"] != "" && value["expected"] == value["captured"]
  if ("precharged" in value && value["precharged"] != 1) good = 0
  if ("qn_complement" in value && value["qn_complement"] != 1) good = 0
  print (good ? "good" : "bad"), $0 }')
good=$(grep -c '^good ' <<<"$checked")
grep '^bad ' <<<"$checked" | sed 's/^bad /failed: /'
echo "$deck: $good of $records cycles as expected ($want required)"
[ "$records" -eq "$want" ] && [ "$good" -eq "$want" ]

#!/usr/bin/env bash
# Each case of the pending check: one list that passes, and lists that must fail.
set -u
check=scripts/check-pending.sh
cases=tests/cases
failures=0

expect() {
  local want=$1 file=$2
  "$check" "$file" >/dev/null 2>&1
  local got=$?
  if { [ "$want" = pass ] && [ $got -ne 0 ]; } || { [ "$want" = fail ] && [ $got -eq 0 ]; }; then
    echo "FAILED: $file should $want"
    failures=$((failures + 1))
  fi
}

expect pass "$cases/pending_ok"
expect fail "$cases/pending_err_ratio"
expect fail "$cases/pending_arcs"
expect fail "$cases/pending_no_reason"
expect fail "$cases/pending_part_built"
expect fail "$cases/pending_does_not_exist"

echo "$((6 - failures)) passed, $failures failed"
[ $failures -eq 0 ]

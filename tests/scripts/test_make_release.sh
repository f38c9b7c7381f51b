#!/usr/bin/env bash
# make release runs on 8 workers unless JOBS is given, and runs the release sign-off whole.
set -u
# A make that runs this test (make test JOBS=2) passes its settings down; this test reads the Makefile alone.
unset MAKEFLAGS MAKEOVERRIDES MAKELEVEL MFLAGS
failures=0
check() {
  local expected=$1
  shift
  if ! make -n "$@" release 2>/dev/null | grep -q -- "$expected"; then
    echo "FAILED: make -n $* release does not run '$expected'"
    failures=$((failures + 1))
  fi
}
check 'node-settle --config config/node-settle-release.toml run -j 8'
check 'node-settle --config config/node-settle-release.toml run -j 4' JOBS=4
check 'signoff run signoff/node-settle-release.toml$'
if make -n release 2>/dev/null | grep -q -- 'run -j 2'; then
  echo "FAILED: make release takes the default of 2 workers"
  failures=$((failures + 1))
fi
echo "$((4 - failures)) of 4 release settings hold"
[ $failures -eq 0 ]

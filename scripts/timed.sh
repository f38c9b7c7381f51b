#!/usr/bin/env bash
# Runs a command and prints its wall time under a stage name, keeping its exit status.
set -u
name=$1
shift
start=$(date +%s)
"$@"
status=$?
echo "wall time: $name $(( $(date +%s) - start )) s (exit $status)"
exit $status

#!/usr/bin/env bash
# The MSFF function check on a copy with a planted fault, which it must fail.
set -u
copy=$(mktemp -d)
trap 'rm -rf "$copy"' EXIT
mkdir -p "$copy/cells" "$copy/tests/cases" "$copy/build/models"
cp cells/node_settle__msff_1.spice "$copy/cells/"
cp tests/cases/msff_function.sp "$copy/tests/cases/"
cp build/models/tt.spice "$copy/build/models/"
patch -s -p1 -d "$copy" < tests/faults/msff_slave_phase.patch || { echo "the patch does not apply"; exit 1; }
root=$PWD
if (cd "$copy" && bash "$root/tests/scripts/test_msff_function.sh" tests/cases/msff_function.sp); then
  echo "the function check passed a transparent cell"
  exit 1
fi
echo "the function check failed the planted fault, as it must"

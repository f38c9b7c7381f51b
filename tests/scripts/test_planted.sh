#!/usr/bin/env bash
# A function check on a copy of one cell with a planted fault, which it must fail.
set -u
name=${1:?usage: test_planted.sh CELL PATCH}
fault=${2:?usage: test_planted.sh CELL PATCH}
cell=cells/node_settle__${name}_1.spice
deck=tests/cases/${name}_function.sp

copy=$(mktemp -d)
trap 'rm -rf "$copy"' EXIT
mkdir -p "$copy/cells" "$copy/tests/cases" "$copy/build/models"
cp "$cell" "$copy/cells/"
cp "$deck" "$copy/tests/cases/"
cp build/models/tt.spice "$copy/build/models/"
patch -s -p1 -d "$copy" < "$fault" || { echo "$fault does not apply"; exit 1; }

root=$PWD
if (cd "$copy" && bash "$root/tests/scripts/test_function.sh" "$deck"); then
  echo "the $name function check passed the cell with $fault"
  exit 1
fi
echo "the $name function check failed the planted fault, as it must"

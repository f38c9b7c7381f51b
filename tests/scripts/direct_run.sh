#!/usr/bin/env bash
# Runs one deck of benches/ as signoff does at tt_025C_1v80, with the tt models of build/models and
# the cells' netlists, against the reported figures given. Prints the run's folder, which holds
# run.sp, run.log and exit (ngspice's exit status).
# usage: direct_run.sh BENCH REPORTED [VDD] [PARAMETER=VALUE...]
# BENCH_ROOT (default: the working directory) is the tree whose benches/ is run.
set -u
bench=${1:?usage: direct_run.sh BENCH REPORTED [VDD] [PARAMETER=VALUE...]}
reported=$(realpath "${2:?usage: direct_run.sh BENCH REPORTED [VDD] [PARAMETER=VALUE...]}")
vdd=${3:-1.8}
shift $(($# < 3 ? $# : 3))
root=$(pwd)
bench_root=$(realpath "${BENCH_ROOT:-$root}")
deck=$bench_root/benches/$bench.sp
for input in "$deck" "$reported" build/models/tt.spice build/extracted/sky130_fd_sc_hd__dfxtp_1.spice; do
  if [ ! -r "$input" ]; then
    echo "direct_run.sh: $input is missing" >&2
    exit 2
  fi
done

work=$(mktemp -d)
{
  sed -n 1p "$deck"
  echo ".include $root/build/models/tt.spice"
  echo ".include $root/build/extracted/sky130_fd_sc_hd__dfxtp_1.spice"
  for cell in msff sdff saff; do echo ".include $root/cells/node_settle__${cell}_1.spice"; done
  echo ".temp 25"
  echo ".param vdd = $vdd"
  tail -n +2 "$deck" | sed -e "s#\$ROOT/build/study_bench/reported.spice#$reported#" \
    -e "s#\$ROOT/#$bench_root/#" -e '/^\.end$/d'
  # signoff writes the corner's parameters and an at key's after the deck
  echo ".param vdd = $vdd"
  for parameter in "$@"; do echo ".param $parameter"; done
  echo ".end"
} >"$work/run.sp"
(cd "$work" && OMP_NUM_THREADS=1 ngspice -b run.sp >run.log 2>&1; echo $? >exit)
echo "$work"

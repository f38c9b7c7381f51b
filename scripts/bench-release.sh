#!/usr/bin/env bash
# Benchmark: the release characterisation from a cold cache at each worker count given, one run
# after another. Each run has an empty cache of its own and writes its reports to a scratch
# folder, so the committed reports and build/cache are left alone. Appends one line per run to
# TSV: workers, wall seconds, ngspice CPU seconds, jobs, commit; and keeps each run's report
# beside TSV as release_jN.md, so runs at different worker counts can be compared.
#   scripts/bench-release.sh build/bench/release.tsv 1 2 4 8
set -u
if [ $# -lt 2 ]; then
  echo "usage: bench-release.sh TSV WORKERS..." >&2
  exit 2
fi
tsv=$1
shift
bin=${BIN:-build/cmake/node-settle}
config=config/node-settle-release.toml
commit=$(git rev-parse --short HEAD)
[ -z "$(git status --porcelain --untracked-files=no -- . ':!reports')" ] || commit="$commit+changes"
mkdir -p "$(dirname "$tsv")"
[ -s "$tsv" ] || printf 'workers\twall_s\tcpu_s\tjobs\tcommit\n' > "$tsv"

for workers in "$@"; do
  work=$(mktemp -d)
  log="$work/run.log"
  if ! NODE_SETTLE_CACHE="$work/cache" "$bin" --config "$config" run -j "$workers" --out "$work/out" > "$log" 2>&1; then
    echo "bench-release: the run at -j $workers failed; its log:" >&2
    tail -20 "$log" >&2
    rm -rf "$work"
    exit 1
  fi
  line=$(grep '^run: ' "$log" | tail -1)
  wall=$(printf '%s\n' "$line" | sed -n 's/^run: \([0-9.]*\) s wall, \([0-9.]*\) s CPU.*/\1/p')
  cpu=$(printf '%s\n' "$line" | sed -n 's/^run: \([0-9.]*\) s wall, \([0-9.]*\) s CPU.*/\2/p')
  hits=$(awk '/^stage / { hits += $5 } END { print hits + 0 }' "$log")
  if [ -z "$wall" ] || [ -z "$cpu" ] || [ "$hits" -ne 0 ]; then
    echo "bench-release: the run at -j $workers gave no time line or took results from a cache ($hits)" >&2
    rm -rf "$work"
    exit 1
  fi
  total=$(awk '/^stage / { jobs += $3 } END { print jobs + 0 }' "$log")
  printf '%s\t%s\t%s\t%s\t%s\n' "$workers" "$wall" "$cpu" "$total" "$commit" >> "$tsv"
  cp "$work/out/study_bench.md" "$(dirname "$tsv")/release_j$workers.md"
  echo "bench-release: -j $workers: $wall s wall, $cpu s CPU, $total jobs"
  rm -rf "$work"
done

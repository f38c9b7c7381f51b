#!/usr/bin/env bash
# Fails when a report's input digest is not the one the tree gives now, so a committed report
# cannot describe other inputs than the tree's.
set -u

if [ $# -ne 3 ]; then
  echo "usage: check-digest.sh BIN CONFIG REPORT" >&2
  exit 2
fi
bin=$1
config=$2
report=$3
label='Input digest (node-settle plan --digest): '

work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

fail() {
  echo "check-digest: $*" >&2
  exit 1
}

# THE REPORT'S LINE
[ -f "$report" ] && [ -r "$report" ] || fail "$report is missing"
grep -n '^Input digest' "$report" > "$work/lines"
count=$(wc -l < "$work/lines")
[ "$count" -gt 0 ] || fail "$report has no line '${label}\`<64 hex digits>\`'"
[ "$count" -eq 1 ] || fail "$report has $count input digest lines (lines $(cut -d: -f1 "$work/lines" | paste -sd, -))"
line=$(cut -d: -f2- "$work/lines")
if ! printf '%s\n' "$line" | grep -Eqx 'Input digest \(node-settle plan --digest\): `[0-9a-f]{64}`'; then
  fail "$report has a garbled input digest line: $line"
fi
recorded=${line#"$label"}
recorded=${recorded//\`/}

# THE TREE'S DIGEST
# Exactly 64 hex digits and a newline, so extra output cannot pass for a digest.
if ! "$bin" --config "$config" plan --digest > "$work/out" 2> "$work/err"; then
  fail "$bin --config $config plan --digest failed: $(cat "$work/err")"
fi
if [ "$(wc -c < "$work/out")" -ne 65 ] || ! grep -Eqx '[0-9a-f]{64}' "$work/out"; then
  fail "$bin --config $config plan --digest printed something other than one digest: $(head -c 300 "$work/out")"
fi
current=$(cat "$work/out")

if [ "$recorded" != "$current" ]; then
  fail "$report records input digest $recorded but the tree gives $current" \
       "(compare with: $bin --config $config plan --inputs)"
fi
echo "check-digest: $report matches the tree's input digest $current"

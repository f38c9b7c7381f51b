#!/usr/bin/env bash
# Prints the pending list and fails when it is missing, holds a row without a reason, or lists
# an accuracy check (arcs, reference, an *_err_ratio row, timed paths): those are never pending.
# A part:NAME row is a part of the mission not built yet, and its reason must say so.
set -u
file=${1:-signoff/pending}

if [ ! -r "$file" ]; then
  echo "check-pending: $file is missing" >&2
  exit 1
fi

echo "pending rows ($file):"
status=0
rows=0
while IFS= read -r line || [ -n "$line" ]; do
  case "$line" in
    ''|'#'*) continue ;;
  esac
  rows=$((rows + 1))
  echo "  $line"
  key=${line%%[[:space:]]*}
  reason=$(printf '%s' "${line#"$key"}" | sed 's/^[[:space:]]*//')
  if [ -z "$reason" ]; then
    echo "check-pending: row '$key' has no reason" >&2
    status=1
  fi
  case "$key" in
    part:*)
      if ! printf '%s\n' "$reason" | grep -q 'not built yet'; then
        echo "check-pending: part row '$key' does not say 'not built yet'" >&2
        status=1
      fi
      ;;
    *)
      if printf '%s\n' "$key" | grep -Eiq '(^|:)(arcs|reference|timed_paths|paths)(:|$)|err_ratio'; then
        echo "check-pending: '$key' is an accuracy check and can never be pending" >&2
        status=1
      fi
      ;;
  esac
done < "$file"
echo "pending rows: $rows"
exit $status

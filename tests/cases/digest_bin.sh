#!/usr/bin/env bash
# Stands in for node-settle in the digest check's tests. DIGEST_BIN picks what it does.
if [ $# -ne 4 ] || [ "$1" != --config ] || [ "$3" != plan ] || [ "$4" != --digest ]; then
  echo "digest_bin.sh: expected --config FILE plan --digest, got: $*" >&2
  exit 2
fi
digest=bc799ce1f0dbe33a73460889406459d5737412adb3a326d3849a913d79a8e529
case ${DIGEST_BIN:-digest} in
  digest) echo "$digest" ;;
  fail)
    echo "node-settle: the cell netlist cells/absent.spice (cell msff) is missing" >&2
    exit 1
    ;;
  noisy)
    echo "$digest"
    echo "node-settle: warning on stdout"
    ;;
esac

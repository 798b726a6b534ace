#!/usr/bin/env bash
# runs one bench at the given corners and keeps what it printed under doc/records
set -euo pipefail
bench=$1
shift
mkdir -p doc/records
out=doc/records/$bench.txt
{
  echo "# written by tools/record.sh from 'signoff sim signoff/spreadtrim.toml $bench' (schematic)"
  for corner in "$@"; do
    echo "## $corner"
    log=$(mktemp)
    if ! signoff sim signoff/spreadtrim.toml "$bench" --corner "$corner" --samples 0 --out "build/record/$bench/$corner" > "$log" 2>&1; then
      cat "$log" >&2
      echo "record: $bench failed at $corner" >&2
      exit 1
    fi
    run=$(find "build/record/$bench/$corner" -name run.log | head -n 1)
    grep -E '^[A-Za-z_][A-Za-z0-9_]* = ' "$run" || { echo "record: no figures in $run" >&2; exit 1; }
    grep -E '^'"$bench"' ' "$log" | sed 's/^/# /'
  done
} > "$out.tmp"
mv "$out.tmp" "$out"
echo "wrote $out"

#!/usr/bin/env bash
# runs one bench at the given corners and keeps what it printed under doc/records
#   tools/record.sh [-c CONFIG] [-n NAME] [-s SAMPLES] [-r SEED] [-a NAME=VALUE] [-S] BENCH CORNER...
set -euo pipefail

config=signoff/spreadtrim.toml
name=""
samples=0
seed=""
at=()
schematic=""
while getopts "c:n:s:r:a:S" option; do
  case "$option" in
    c) config=$OPTARG ;;
    n) name=$OPTARG ;;
    s) samples=$OPTARG ;;
    r) seed=$OPTARG ;;
    a) at+=(--at "$OPTARG") ;;
    S) schematic=--schematic ;;
    *) echo "record: unknown option" >&2; exit 2 ;;
  esac
done
shift $((OPTIND - 1))
bench=$1
shift
[ $# -gt 0 ] || { echo "record: no corner given" >&2; exit 2; }
name=${name:-$bench}
draw=(--samples "$samples")
[ -z "$seed" ] || draw+=(--seed "$seed")
[ -z "$schematic" ] || draw+=("$schematic")

mkdir -p doc/records
out=doc/records/$name.txt
{
  if [ -n "$schematic" ]; then
    drawn="every cell simulated as schematic"
  else
    drawn="cells with a layout key in $config are simulated extracted, the rest as schematic"
  fi
  echo "# written by tools/record.sh from 'signoff sim $config $bench ${draw[*]}${at[*]:+ ${at[*]}}'; $drawn"
  for corner in "$@"; do
    echo "## $corner"
    folder=build/record/$name/$corner
    log=$(mktemp)
    status=0
    signoff sim "$config" "$bench" --corner "$corner" "${draw[@]}" "${at[@]}" -j "${RECORD_JOBS:-2}" \
      --out "$folder" > "$log" 2>&1 || status=$?
    [ "$status" = 0 ] || echo "# signoff sim exited with $status at $corner"
    # a deck bench leaves run.log in each run folder, a command bench command.log
    runs=$(find "$folder" \( -name run.log -o -name command.log \) | sort)
    [ -n "$runs" ] || { echo "record: no runs in $folder" >&2; exit 1; }
    for run in $runs; do
      directory=$(dirname "$run")
      echo "### $(basename "$directory")"
      figures=$(cat "$run" "$directory/post.log" 2>/dev/null | grep -E '^[A-Za-z_][A-Za-z0-9_]* = ' || true)
      [ -n "$figures" ] || figures=$(grep -E '^(oscmeasure|oscbench|Error)' "$directory/post.log" "$run" 2>/dev/null || true)
      [ -n "$figures" ] || { echo "record: no figures in $directory" >&2; exit 1; }
      echo "$figures"
    done
    grep -E "^($bench|row) " "$log" | sed 's/^/# /'
  done
} > "$out.tmp"
mv "$out.tmp" "$out"
echo "wrote $out"

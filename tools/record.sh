#!/usr/bin/env bash
# runs one bench at the given corners and keeps what it printed under doc/records
#   tools/record.sh [-c CONFIG] [-n NAME] [-s SAMPLES] [-r SEED] [-a NAME=VALUE] [-S] [-p] BENCH CORNER...
# -p runs the corners side by side, each with RECORD_JOBS cores, in place of one after another
set -euo pipefail

config=signoff/spreadtrim.toml
name=""
samples=0
seed=""
at=()
schematic=""
side_by_side=""
while getopts "c:n:s:r:a:Sp" option; do
  case "$option" in
    c) config=$OPTARG ;;
    n) name=$OPTARG ;;
    s) samples=$OPTARG ;;
    r) seed=$OPTARG ;;
    a) at+=(--at "$OPTARG") ;;
    S) schematic=--schematic ;;
    p) side_by_side=yes ;;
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

mkdir -p "$(dirname "doc/records/$name")"
out=doc/records/$name.txt
logs=$(mktemp -d)
trap 'rm -rf "$logs"' EXIT

# one signoff sim a corner, into its own folder; its exit status is kept beside its log
simulate() {
  local corner=$1 status=0
  signoff sim "$config" "$bench" --corner "$corner" "${draw[@]}" "${at[@]}" -j "${RECORD_JOBS:-2}" \
    --out "build/record/$name/$corner" > "$logs/$corner.log" 2>&1 || status=$?
  echo "$status" > "$logs/$corner.status"
}
pids=()
for corner in "$@"; do
  if [ -n "$side_by_side" ]; then
    simulate "$corner" &
    pids+=($!)
  else
    simulate "$corner"
  fi
done
for pid in "${pids[@]}"; do
  wait "$pid"
done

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
    status=$(cat "$logs/$corner.status")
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
    grep -E "^($bench|row) " "$logs/$corner.log" | sed 's/^/# /'
  done
} > "$out.tmp"
mv "$out.tmp" "$out"
echo "wrote $out"

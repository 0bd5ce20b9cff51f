#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# record.sh    Runs block benches over their runs side by side
# ------------------------------------------------------------------------------
# usage: record.sh TARGET "DECK ..." FILE JOBS FILTER RUNNER RUN...
# Every deck is run at every run. Each run writes its own part, and the parts
# are joined in the order given, so the record reads the same however many
# run at once. A run that fails is marked before the filter, so the filter
# can't hide it.
set -uo pipefail

target=$1 decks=($2) file=$3 jobs=$4 filter=$5 runner=$6
shift 6
root=$(cd "$(dirname "$0")/../.." && pwd)
work=$root/build/records/$target
rm -rf "$work"
mkdir -p "$work" "$root/doc/records"
cd "$root"

# runs
count=0 running=0
for deck in "${decks[@]}"; do
  for run in "$@"; do
    count=$((count + 1))
    ( { $runner "$deck" $run || echo "run failed"; } | sh -c "$filter" > "$work/$count.txt" ) &
    running=$((running + 1))
    if [ "$running" -ge "$jobs" ]; then
      wait -n
      running=$((running - 1))
    fi
  done
done
wait

# record in the given order
if [ "${#decks[@]}" -eq 1 ]; then source=${decks[0]}; else source=$(dirname "${decks[0]}"); fi
{
  echo "# Written by make $target ($source), schematic"
  count=0
  for deck in "${decks[@]}"; do
    for run in "$@"; do
      count=$((count + 1))
      echo "== $(basename "$deck" .sp) $run"
      cat "$work/$count.txt"
    done
  done
} | tee "doc/records/$file"

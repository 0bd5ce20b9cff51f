#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# run_block.sh    Runs one block bench at one corner
# ------------------------------------------------------------------------------
# usage: run_block.sh DECK PROCESS TEMP VDD [NAME=VALUE ...]
# res=low|nom|high and seed=N are for the runner, the rest become .param lines
set -euo pipefail

deck=$1 process=$2 temp=$3 vdd=$4
shift 4
root=$(cd "$(dirname "$0")/../.." && pwd)
library=${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.tech/combined

# Resistor corner follows the process corner, as in the signoff corners, unless
# res= names another (passives against transistors)
case $process in
  ss|sf) resistors=high ;;
  ff|fs) resistors=low ;;
  *)     resistors=nom ;;
esac

name=$(basename "$deck" .sp)
tag=${name}_${process}_${temp}C_${vdd}V
for pair in "$@"; do tag+="_${pair//=/}"; done
folder=$root/build/blocks/$tag
rm -rf "$folder"
mkdir -p "$folder"

# seed=N draws one mismatch sample: the kit's _mm section, seeded before the
# netlist is expanded, so every analysis of the run keeps the same draw
section=$process seed=
parameters=()
for pair in "$@"; do
  case $pair in
    seed=*) section=${process}_mm seed=${pair#seed=} ;;
    res=*)  resistors=${pair#res=} ;;
    *)      parameters+=("$pair") ;;
  esac
done

{
  echo "* corner $process $temp C $vdd V"
  echo ".lib \"$library/sky130.lib.spice\" $section"
  echo ".include \"$library/continuous/parameters_res_$resistors.spice\""
  if [ -n "$seed" ]; then echo ".option seed=$seed"; fi
  echo ".temp $temp"
  echo ".param vdd=$vdd"
  for pair in "${parameters[@]}"; do echo ".param $pair"; done
} > "$folder/corner.spice"

sed -e "s|\$ROOT|$root|g" -e "s|\$PDK_ROOT|$PDK_ROOT|g" "$root/$deck" > "$folder/deck.sp"
cd "$folder"

# The kit's start-up settings, as signoff gives them. Without hsa the kit's
# parameter expansion takes some 400 s for the whole macro.
printf 'set ngbehavior=hsa\nset ng_nomodcheck\n' > .spiceinit

start=$(date +%s.%N)
ngspice -b deck.sp > run.log 2>&1 || { tail -20 run.log; echo "ngspice failed: $folder/run.log" >&2; exit 1; }
end=$(date +%s.%N)
grep -E '^[A-Za-z_][A-Za-z0-9_]* *= ' run.log | grep -v '^ *$' || true
printf 'wall_seconds = %.1f\n' "$(echo "$end - $start" | bc)"
if grep -qiE '^(error\b|.*\bfailed\b)' run.log; then grep -iE '^(error\b|.*\bfailed\b)' run.log | head; exit 1; fi

#!/usr/bin/env bash
# Usage: scripts/record.sh CONFIG BENCH OUTPUT TITLE [signoff sim options]
set -euo pipefail

config=$1
bench=$2
output=$3
title=$4
shift 4

records=build/records/$bench
status=0

# CORNERS
# signoff sim empties its output folder, so each corner gets its own; runs
# left from an earlier record would otherwise be read with the new ones.
rm -rf "$records"
mkdir -p "$records"
for corner in tt ss_cold ff_hot; do
  signoff sim "$config" "$bench" --corner "$corner" --out "$records/$corner" "$@" \
    > "$records.$corner.log" 2>&1 || status=1
done

# ONE FOLDER OF RUNS
mkdir -p "$records/runs"
for run in "$records"/*/spec/"$bench"/*/; do
  [ -d "$run" ] && ln -s "$(realpath "$run")" "$records/runs/$(basename "$run")"
done

mkdir -p "$(dirname "$output")"
{
  echo "# $title"
  echo
  echo "Made by \`scripts/record.sh $config $bench $output\` with options \`$*\`,"
  if grep -q '^layout *=' "$config"; then
    echo "from the extracted core and the schematic netlists of the other blocks (signoff sim, one run a folder below)."
  else
    echo "from the schematic netlists (signoff sim, one run a folder below)."
  fi
  echo
  scripts/figures.sh "$records/runs"
} > "$output.new" || status=1

mv "$output.new" "$output"
cat "$output"
exit $status

#!/bin/bash
set -uo pipefail

binary=build/model/logic_bench
folder=${SIGNOFF_DIR:-build/logic}
mkdir -p "$folder"
if [ ! -x "$binary" ]; then
  echo "logic: $binary is missing, run make model" >&2
  exit 1
fi

failures=0
for entry in sine:model_nominal zero_tap:model_nominal dither_memory:model_dither_memory \
             idle_step:model_dac_mismatch dac_mismatch:model_dac_mismatch; do
  name=${entry%%:*}
  log=$folder/logic_$name.log
  "$binary" +case="$name" +parameters="tests/cases/${entry#*:}.txt" +seed=1 > "$log" 2>&1
  status=$?
  sed 's/^/# /' "$log" | grep -v '^# - '
  count=$(sed -n "s/^logic\.case\.$name\.failures = \([0-9][0-9]*\)$/\1/p" "$log")
  # A case that stops early or prints no count is one failure.
  if [ $status -ne 0 ] || [ -z "$count" ]; then
    echo "# case $name did not finish (exit $status)"
    count=1
  fi
  failures=$((failures + count))
done

echo "failures = $failures"

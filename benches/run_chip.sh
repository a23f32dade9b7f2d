#!/usr/bin/env bash
# Whole circuit at typical, with the deck's progress shown as it runs
set -u
cd "$(dirname "$0")/.."
out=build/chip
log=$out/spec/chip/tt/run.log

# start the run
echo "chip: signoff sim signoff/ember_mixer.toml chip --corner tt --out $out (about 6 CPU-minutes)"
signoff sim signoff/ember_mixer.toml chip --corner tt --out "$out" > build/chip.log 2>&1 &
run=$!

# follow the deck's progress lines until signoff ends
shown=0
while kill -0 "$run" 2>/dev/null; do
  if [ -f "$log" ]; then
    lines=$(grep -c "^progress:" "$log" 2>/dev/null || true)
    if [ "${lines:-0}" -gt "$shown" ]; then
      grep "^progress:" "$log" | tail -n +"$((shown + 1))" | sed "s/^progress:/chip:/"
      shown=$lines
    fi
  fi
  sleep 2
done
wait "$run"
status=$?

# print the figures and the verdict
cat build/chip.log
exit "$status"

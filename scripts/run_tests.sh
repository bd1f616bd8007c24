#!/usr/bin/env bash
# KIERS test run
set -uo pipefail
cd "$(dirname "$0")/.."
python=${PYTHON:-python3}
failed=0

# Run the scripts' unit tests
echo "run_tests: unit tests of the project's scripts"
"$python" -m pytest -q tests/scripts || failed=1

# Print what is still open
# The sequencer's Icarus testbenches run inside signoff, as the benches logic and sequencer_cases.
echo "run_tests: open items in signoff/pending"
cat signoff/pending

# Sign off the drawn cells beside the channel
# Their runs take a few minutes, so they share the cores with the channel's decks instead of
# adding to the wall time after its whole pulse.
mkdir -p build/test_logs
pids=()
configs=()
for config in signoff/*.toml; do
  case $config in *.limits.toml|signoff/kiers.toml) continue ;; esac
  echo "run_tests: signoff run $config, in the background"
  signoff run "$config" > "build/test_logs/$(basename "$config" .toml).log" 2>&1 &
  pids+=($!)
  configs+=("$config")
done

# Sign off the channel
echo "run_tests: signoff run signoff/kiers.toml"
signoff run signoff/kiers.toml || failed=1

# Print each drawn cell's verdict
for index in "${!pids[@]}"; do
  wait "${pids[$index]}" || failed=1
  echo "run_tests: signoff run ${configs[$index]}"
  cat "build/test_logs/$(basename "${configs[$index]}" .toml).log"
done

exit $failed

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

# Sign off every configuration
for config in signoff/*.toml; do
  case $config in *.limits.toml) continue ;; esac
  echo "run_tests: signoff run $config"
  signoff run "$config" || failed=1
done

exit $failed

#!/usr/bin/env bash
# Block benches at the crossings
set -uo pipefail
cd "$(dirname "$0")/.."
out=build/crossings
jobs=${JOBS:-3}
benches="threshold decision ref_mux_settle comparator_loop comparator_startup turn_on off_switch electrode_ron dead_time"
corners="slow_cold fast_hot_low ff_passives_high ss_passives_low"
commit=$(git describe --always --dirty)
rm -rf $out
mkdir -p $out

# Run each bench at each crossing, a few at a time
for bench in $benches; do
  for corner in $corners; do
    echo "$bench $corner"
  done
done | xargs -P "$jobs" -L 1 sh -c '
  echo "crossings: $0 at $1"
  signoff sim scripts/crossings.toml $0 --corner $1 --samples 0 --out '"$out"'/$0-$1 > '"$out"'/$0-$1.log 2>&1 \
    || echo "crossings: $0 at $1 ended with an error"'

# Write the record, failures too
python3 scripts/crossings_report.py $out "$commit" $benches -- $corners > doc/crossings.md
status=$?
echo "crossings: doc/crossings.md written"
exit $status

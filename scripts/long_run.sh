#!/usr/bin/env bash
# Runs outside CI, on copies of the tree
set -uo pipefail
cd "$(dirname "$0")/.."
name=${1:?usage: long_run.sh well_charge|startup_offsets|startup_long}
out=$PWD/build/long_runs/$name
commit=$(git describe --always --dirty)
config=tests/cases/long_runs.toml
drawn=$(grep -o 'build/layout/[a-z0-9_]*\.gds' signoff/kiers.toml | sed 's#build/layout/##; s#\.gds##' | tr '\n' ' ' | sed 's/ $//')
netlists="Drawn cells simulated from their extracted netlists: ${drawn:-none}; every other block from its schematic."
rm -rf "$out"
mkdir -p "$out"

# Copy the tracked files, apply a test patch and build the sequencer
make_copy() {
  local copy=$out/$1 patch=${2:-}
  mkdir -p "$copy"
  git ls-files -z | xargs -0 tar cf - | tar xf - -C "$copy"
  if [ -n "$patch" ]; then
    patch -s -p1 -d "$copy" < "$patch" || { echo "long_run: $patch does not apply" >&2; exit 1; }
  fi
  make -s -C "$copy" rtl layout extracted > "$copy.build.log" 2>&1 || { echo "long_run: build of $1 failed" >&2; exit 1; }
}

# Run one bench in a copy, in the background
run() {
  local copy=$1 bench=$2 corner=$3 at=${4:-} label=$1-$2-$3${4:+-$4}
  while [ "$(jobs -rp | wc -l)" -ge "${JOBS:-3}" ]; do wait -n; done
  echo "long_run: $bench at $corner ${at:+($at) }in copy $copy"
  (cd "$out/$copy" && signoff sim $config $bench --corner $corner --samples 0 ${at:+--at $at} \
     --out "$out/runs/$label" > "$out/$label.log" 2>&1 || echo "long_run: $label ended with an error") &
}

# Find a run's ngspice log
log_of() {
  find "$out/runs/$1/spec" -name run.log 2>/dev/null | head -1
}

case $name in
  well_charge)
    make_copy wells tests/cases/well_charge.patch
    run wells well_charge ff vcoil=4.5
    run wells well_charge ff vcoil=5.0
    wait
    figures=well_charge_nc,shorts,shortest_ns,longest_ns,rail_3v6_min,rail_3v6_max,coil_peak
    cat > "$out/about.txt" <<TEXT
The rail switches' wells are returned to rail_3v6 through a 0 V source in a copy of the tree
(tests/cases/well_charge.patch), and the whole channel idles for 2 ms with every rail inside its band
(tests/cases/well_charge.sp) at the ff corner with a 4.5 V and a 5.0 V coil peak. The figures cover the
last 1 ms: the charge that flows into the wells a coil cycle (the current's positive part, which holds
the diodes' forward charge and any junction displacement current in that direction), the number of
surplus shorts and the shortest and longest of them, rail_3v6's range and the coil's peak. Written by \`make well_charge\` on commit
$commit. $netlists
TEXT
    python3 scripts/long_runs_report.py "Well diode charge under the surplus short" "$out/about.txt" \
      "ff, 4.5 V peak:$(log_of wells-well_charge-ff-vcoil=4.5):$figures" \
      "ff, 5.0 V peak:$(log_of wells-well_charge-ff-vcoil=5.0):$figures" > doc/well_charge.md
    ;;

  startup_offsets)
    make_copy wide_coil tests/cases/comparator_wide_coil.patch
    make_copy wide_ref tests/cases/comparator_wide_ref.patch
    for copy in wide_coil wide_ref; do
      run $copy comparator_offset tt
      for corner in tt ss ff; do
        run $copy startup $corner
      done
    done
    wait
    figures=slowest_rail_pct,pct_0v6,pct_1v2,pct_1v8,pct_2v4,pct_3v0,pct_3v6,invalid_decisions
    cat > "$out/about.txt" <<TEXT
The start-up bench (benches/startup.sp) is run at tt, ss and ff on two copies of the tree whose
comparator has one NMOS input 12% wider than its pair (tests/cases/comparator_wide_coil.patch and
comparator_wide_ref.patch), which moves its input offset by about 3 sigma one way and the other;
comparator_offset gives that offset at tt, referred to the coil at the 1.8 V rail (tests/cases/comparator_offset.sp,
-1.8 mV without a patch). The start-up row needs every rail at 25% of its target or more 2 ms after release.
Written by \`make startup_offsets\` on commit $commit. $netlists
TEXT
    entries=()
    for copy in wide_coil wide_ref; do
      entries+=("$copy, offset at tt:$(log_of $copy-comparator_offset-tt):offset_mv")
      for corner in tt ss ff; do
        entries+=("$copy, $corner:$(log_of $copy-startup-$corner):$figures")
      done
    done
    python3 scripts/long_runs_report.py "Start-up with the comparator unbalanced" "$out/about.txt" "${entries[@]}" \
      > doc/startup_offsets.md
    ;;

  startup_long)
    make_copy plain
    run plain startup_long ss
    wait
    cat > "$out/about.txt" <<TEXT
Start-up from rail_3v6 at 3.0 V with the other rails empty, run for 5 ms at the ss corner with a 4.0 V coil
peak (tests/cases/startup_long.sp), to show the time at which rail_3v6's own switch first closes
(own_fill_s, in seconds) and every rail at the end. Written by \`make startup_long\` on commit $commit.
$netlists
TEXT
    python3 scripts/long_runs_report.py "Long start-up at the weakest link" "$out/about.txt" \
      "ss, 4.0 V peak:$(log_of plain-startup_long-ss):own_fill_s,v_0v6,v_1v2,v_1v8,v_2v4,v_3v0,v_3v6" > doc/startup_long.md
    ;;

  *)
    echo "long_run: unknown run $name" >&2
    exit 2
    ;;
esac
status=$?
echo "long_run: doc/$name.md written"
exit $status

#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# killed_run.sh    a run killed once gives the committed Liberty
# ------------------------------------------------------------------------------
# Usage: killed_run.sh SOURCE_DIR SDS_PROGRAM
# The runs of one sampling round are taken out of a copy of the cache, and the
# first ngspice run of the characterisation kills itself. The pool must run it
# again, so the inverter's group of the Liberty equals the committed sample's
# byte for byte.
set -euo pipefail
source "$(dirname "$0")/cell_group.sh"
source_dir=$1
sds=$2
library=sky130_fd_sc_hdll
corner=tt_025C_1v80
reference=$source_dir/lib/$library/$corner/sds_${library}__$corner.lib
[ -f "$reference" ] || { echo "no committed sample $reference"; exit 1; }

work=$(mktemp -d "${TMPDIR:-/tmp}/sds_killed_run_XXXXXX")
[ -n "${SDS_KEEP_WORK:-}" ] || trap 'rm -rf "$work"' EXIT
mkdir -p "$work/build" "$work/bin" "$work/state"
[ -d "$source_dir/build/extracted" ] && cp -r "$source_dir/build/extracted" "$work/build/"
if [ -d "$source_dir/build/cache" ]; then
    cp -r "$source_dir/build/cache" "$work/build/"
    grep -l "\"label\":\"${library}__inv_2/$corner/A/opac3" -r "$work/build/cache" | xargs -r rm -f
fi

# stand-in ngspice first on PATH, one run at a time, because it counts its
# calls without a lock
real=$(command -v ngspice) || { echo "ngspice not on PATH"; exit 1; }
cp "$source_dir/tests/cases/spice/ngspice_wrapper.sh" "$work/bin/ngspice"
chmod +x "$work/bin/ngspice"
cd "$source_dir"
status=0
PATH="$work/bin:$PATH" SDS_WRAPPER_REAL=$real SDS_WRAPPER_STATE=$work/state SDS_WRAPPER_MODE="kill 1" \
    "$sds" characterise --lib hdll --cell inv_2 -j 1 --build "$work/build" > "$work/run.log" 2>&1 || status=$?

# the run was killed, retried and gave the same bytes
calls=$(wc -l < "$work/state/calls.txt" 2>/dev/null || echo 0)
echo "ngspice batch runs through the stand-in: $calls, exit status $status"
grep -E "retry|LOST" "$work/run.log" || true
[ "$status" -eq 0 ] || { tail -20 "$work/run.log"; echo "FAIL: sds exited with $status"; exit 1; }
[ "$calls" -ge 2 ] || { echo "FAIL: no run was killed"; exit 1; }
grep -q "retry 1 of 2" "$work/run.log" || { echo "FAIL: no retry reported"; exit 1; }
same_cell_group "$work/build/lib/$library/$corner/sds_${library}__$corner.lib" "$reference" "${library}__inv_2" ||
    { echo "FAIL: the inverter's group differs from the committed sample's"; exit 1; }
echo "PASS: killed run retried, the inverter's group equals the committed sample's"

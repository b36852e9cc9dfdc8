#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# two_processes.sh    two sds runs on one build folder and an empty cache
# ------------------------------------------------------------------------------
# Usage: two_processes.sh SOURCE_DIR SDS_PROGRAM
# Both runs start together, share the build folder and its cache, and must
# both end well with the inverter's group of the committed Liberty.
set -euo pipefail
source "$(dirname "$0")/cell_group.sh"
source_dir=$1
sds=$2
library=sky130_fd_sc_hdll
corner=tt_025C_1v80
reference=$source_dir/lib/$library/$corner/sds_${library}__$corner.lib
[ -f "$reference" ] || { echo "no committed sample $reference"; exit 1; }

work=$(mktemp -d "${TMPDIR:-/tmp}/sds_two_processes_XXXXXX")
trap 'rm -rf "$work"' EXIT
mkdir -p "$work/build"
[ -d "$source_dir/build/extracted" ] && cp -r "$source_dir/build/extracted" "$work/build/"

cd "$source_dir"
"$sds" characterise --lib hdll --cell inv_2 -j 1 --build "$work/build" > "$work/first.log" 2>&1 &
first=$!
"$sds" characterise --lib hdll --cell inv_2 -j 1 --build "$work/build" > "$work/second.log" 2>&1 &
second=$!
first_status=0
second_status=0
wait "$first" || first_status=$?
wait "$second" || second_status=$?
echo "exit status $first_status and $second_status"
grep -h "ngspice:" "$work/first.log" "$work/second.log" || true

for run in first second; do
    grep -E "FAILED|LOST|left out" "$work/$run.log" && { echo "FAIL: the $run run lost work"; exit 1; }
done
[ "$first_status" -eq 0 ] && [ "$second_status" -eq 0 ] || {
    tail -5 "$work/first.log" "$work/second.log"
    echo "FAIL: a run did not end well"
    exit 1
}
same_cell_group "$work/build/lib/$library/$corner/sds_${library}__$corner.lib" "$reference" "${library}__inv_2" ||
    { echo "FAIL: the inverter's group differs from the committed sample's"; exit 1; }
leftover=$(find "$work/build/runs" -mindepth 1 -maxdepth 1 2>/dev/null | wc -l)
[ "$leftover" -eq 0 ] || { echo "FAIL: $leftover run folders left behind"; exit 1; }
echo "PASS: both runs ended well with the inverter's group of the committed Liberty"

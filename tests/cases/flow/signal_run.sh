#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# signal_run.sh    a signalled run ends its ngspice runs and folder
# ------------------------------------------------------------------------------
# Usage: signal_run.sh SOURCE_DIR SDS_PROGRAM TERM|INT
# sds characterise starts on a fresh build folder and gets the signal while
# an ngspice run of its own is going. It must exit with 128 plus the signal
# number, leave no ngspice of the run and no run folder, and a second run
# must give the inverter's group of the committed Liberty.
set -euo pipefail
source "$(dirname "$0")/cell_group.sh"
source_dir=$1
sds=$2
signal=$3
library=sky130_fd_sc_hdll
corner=tt_025C_1v80
reference=$source_dir/lib/$library/$corner/sds_${library}__$corner.lib
[ -f "$reference" ] || { echo "no committed sample $reference"; exit 1; }
case $signal in
TERM) expected=143 ;;
INT)  expected=130 ;;
*)    echo "signal_run.sh: unknown signal '$signal', use TERM or INT"; exit 1 ;;
esac

# Polls are 0.2 s apart. The first wait covers an extraction when the source
# folder has no netlists.
start_polls=1500
end_polls=150

work=$(mktemp -d "${TMPDIR:-/tmp}/sds_signal_run_XXXXXX")
runs=$work/build/runs
mkdir -p "$work/build"
[ -d "$source_dir/build/extracted" ] && cp -r "$source_dir/build/extracted" "$work/build/"

# ngspice processes working under the run folders; zombies have no folder
run_ngspice() {
    local candidates candidate folder status=0
    candidates=$(pgrep -x ngspice) || status=$?
    [ "$status" -le 1 ] || { echo "pgrep failed with status $status" >&2; return 1; }
    for candidate in $candidates; do
        folder=$(readlink "/proc/$candidate/cwd" 2>/dev/null) || continue
        case $folder in "$runs"/*) echo "$candidate" ;; esac
    done
}

alive() {
    local state
    state=$(ps -o stat= -p "$1" 2>/dev/null) || return 1
    [[ $state != Z* ]]
}

pid=
cleanup() {
    [ -n "$pid" ] && alive "$pid" && kill -KILL "$pid"
    for stray in $(run_ngspice); do kill -KILL "$stray" 2>/dev/null || true; done
    rm -rf "$work"
}
trap cleanup EXIT

# Job control gives the background run the default SIGINT, which a script
# would otherwise set to ignored.
set -m
cd "$source_dir"
"$sds" characterise --lib hdll --cell inv_2 -j 2 --build "$work/build" > "$work/run.log" 2>&1 &
pid=$!

# wait for an ngspice of the run
found=
for ((poll = 0; poll < start_polls; ++poll)); do
    found=$(run_ngspice)
    [ -n "$found" ] && break
    alive "$pid" || break
    sleep 0.2
done
[ -n "$found" ] || { tail -5 "$work/run.log"; echo "FAIL: no ngspice of the run was seen running"; exit 1; }
echo "ngspice of the run: $(echo $found)"

# signal, then wait for the end of sds
kill -s "$signal" "$pid"
for ((poll = 0; poll < end_polls; ++poll)); do
    alive "$pid" || break
    sleep 0.2
done
alive "$pid" && { echo "FAIL: sds still runs $end_polls polls after SIG$signal"; exit 1; }
status=0
wait "$pid" || status=$?
pid=
left=$(run_ngspice)
folders=$(find "$runs" -mindepth 1 -maxdepth 1 2>/dev/null | wc -l)
tail -2 "$work/run.log"
echo "exit status $status, ngspice left: ${left:-none}, run folders left: $folders"

failed=0
[ "$status" -eq "$expected" ] || { echo "FAIL: exit status $status, not $expected"; failed=1; }
[ -z "$left" ] || { echo "FAIL: ngspice of the run still running"; failed=1; }
[ "$folders" -eq 0 ] || { echo "FAIL: $folders run folders left behind"; failed=1; }
[ "$failed" -eq 0 ] || exit 1

# a second run gives the inverter's group of the committed Liberty
set +m
status=0
"$sds" characterise --lib hdll --cell inv_2 -j 2 --build "$work/build" > "$work/rerun.log" 2>&1 || status=$?
[ "$status" -eq 0 ] || { tail -20 "$work/rerun.log"; echo "FAIL: the second run exited with $status"; exit 1; }
same_cell_group "$work/build/lib/$library/$corner/sds_${library}__$corner.lib" "$reference" "${library}__inv_2" ||
    { echo "FAIL: the inverter's group differs from the committed sample's"; exit 1; }
echo "PASS: SIG$signal ended the ngspice runs and the run folder, and the second run gave the inverter's group of the committed Liberty"

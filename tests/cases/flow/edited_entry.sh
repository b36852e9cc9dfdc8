#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# edited_entry.sh    a cache entry changed after it was written runs again
# ------------------------------------------------------------------------------
# Usage: edited_entry.sh SOURCE_DIR SDS_PROGRAM EDIT
# EDIT is qin1 (the fall charge of the pin-charge entry is changed),
# dense-row (the first row of the dense-sweep entry is dropped) or
# dense-row-digest (the same, with the entry's digest made true again, so
# that only the job's result check can refuse it). A first run fills a copy
# of the cache, the entry is edited, and the next run must name it with the
# expected reason, run it again and give the inverter's group of the committed
# Liberty byte for byte.
# A third run must read the replacement.
set -euo pipefail
source "$(dirname "$0")/cell_group.sh"
source_dir=$1
sds=$2
edit=$3
library=sky130_fd_sc_hdll
corner=tt_025C_1v80
cell=${library}__inv_2
reference=$source_dir/lib/$library/$corner/sds_${library}__$corner.lib
[ -f "$reference" ] || { echo "no committed sample $reference"; exit 1; }

digest_reason="content does not match its digest"
case "$edit" in
    qin1)
        label=$cell/$corner/A/pincap
        pattern='s/"qin1":[-+0-9.eE]+/"qin1":1.9152e-14/'
        reason=$digest_reason
        ;;
    dense-row | dense-row-digest)
        label=$cell/$corner/A/dense
        pattern='s/("dense\.txt":\[)\[[^]]*\],/\1/'
        reason=$digest_reason
        [ "$edit" = dense-row ] || reason="result check: "
        ;;
    *)
        echo "unknown edit '$edit'"
        exit 2
        ;;
esac

work=$(mktemp -d -t sds_edited_entry_XXXXXX)
[ -n "${SDS_KEEP_WORK:-}" ] || trap 'rm -rf "$work"' EXIT
mkdir -p "$work/build"
[ -d "$source_dir/build/extracted" ] && cp -r "$source_dir/build/extracted" "$work/build/"
# Other tests leave entries of the same label in the source cache, so the copy
# keeps none of them and the first run writes the one it reads.
if [ -d "$source_dir/build/cache" ]; then
    cp -r "$source_dir/build/cache" "$work/build/"
    grep -l -r -F "\"label\":\"$label\"" "$work/build/cache" | xargs -r rm -f
fi
liberty=$work/build/lib/$library/$corner/sds_${library}__$corner.lib

characterise() {
    local name=$1 status=0
    "$sds" characterise --lib hdll --cell inv_2 -j 1 --build "$work/build" > "$work/$name.log" 2>&1 || status=$?
    echo "$name run: exit status $status"
    [ "$status" -eq 0 ] || { tail -20 "$work/$name.log"; echo "FAIL: the $name run exited with $status"; exit 1; }
    same_cell_group "$liberty" "$reference" "${library}__inv_2" || { echo "FAIL: the inverter's group of the $name run differs from the committed sample's"; exit 1; }
}

cd "$source_dir"
characterise fill

# edit
entry=$(grep -l -r -F "\"label\":\"$label\"" "$work/build/cache" || true)
[ -n "$entry" ] && [ "$(printf '%s\n' "$entry" | wc -l)" -eq 1 ] ||
    { echo "FAIL: no single cache entry of $label"; exit 1; }
cp "$entry" "$work/before.json"
sed -E -i "$pattern" "$entry"
cmp -s "$entry" "$work/before.json" && { echo "FAIL: the edit changed nothing in the entry of $label"; exit 1; }

# The digest covers the compact JSON of the tables and values, which are the
# last members of the entry because its keys are sorted.
if [ "$edit" = dense-row-digest ] && grep -q '"digest":"' "$entry"; then
    text=$(cat "$entry")
    content="{\"tables\":${text#*,\"tables\":}"
    digest=$(printf '%s' "$content" | sha256sum | cut -d' ' -f1)
    sed -E -i "s/\"digest\":\"[0-9a-f]*\"/\"digest\":\"$digest\"/" "$entry"
fi

# run on the edited entry, then on its replacement
characterise edited
grep -F "$(basename "$entry") ignored: $reason" "$work/edited.log" ||
    { echo "FAIL: the edited entry was not named with the reason '$reason'"; exit 1; }
characterise again
grep -F " ignored" "$work/again.log" && { echo "FAIL: an entry was ignored after its replacement"; exit 1; }
echo "PASS: the edited entry of $label was named and run again, the inverter's group equals the committed sample's"

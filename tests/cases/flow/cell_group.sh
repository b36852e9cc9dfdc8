# ------------------------------------------------------------------------------
# cell_group.sh    one cell's group of a Liberty file, for the flow scripts
# ------------------------------------------------------------------------------
# Prints the group of cell NAME from its cell line to its closing brace, or
# fails when the file has no such cell.
cell_group() {
    local liberty=$1 name=$2
    awk -v name="$name" '
        $0 ~ "^    cell \\(\"" name "\"\\) \\{$" { inside = 1 }
        inside { print }
        inside && $0 == "    }" { found = 1; exit }
        END { exit found ? 0 : 1 }
    ' "$liberty"
}

# Compares the group of cell NAME in two Liberty files.
same_cell_group() {
    local built=$1 reference=$2 name=$3
    local first second
    first=$(cell_group "$built" "$name") || { echo "no cell $name in $built"; return 1; }
    second=$(cell_group "$reference" "$name") || { echo "no cell $name in $reference"; return 1; }
    [ "$first" = "$second" ]
}

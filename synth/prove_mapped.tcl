# ------------------------------------------------------------------------------
# prove_mapped.tcl    equivalence proof of a mapped netlist
# ------------------------------------------------------------------------------
# Usage: SDS_LIBERTY=x.lib SDS_DESIGN=small.v SDS_MAPPED=mapped.v \
#        yosys -q -c prove_mapped.tcl
# Both files hold the top module small. The gate side takes each cell's logic
# from its Liberty function, so a cell without one cannot be proved.

foreach name {SDS_LIBERTY SDS_DESIGN SDS_MAPPED} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "environment variable $name is not set"
    }
}
set liberty $::env(SDS_LIBERTY)
set design  $::env(SDS_DESIGN)
set mapped  $::env(SDS_MAPPED)

# ==== source ==================================================================
yosys read_verilog $design
yosys rename small gold
yosys proc

# ==== mapped netlist ==========================================================
yosys read_liberty -ignore_miss_func $liberty
yosys read_verilog $mapped
yosys rename small gate

# ==== proof ===================================================================
# Flatten the whole design. A selection of the gate module alone warns when
# that module holds no cells.
yosys flatten
yosys equiv_make gold gate equiv
yosys hierarchy -top equiv
yosys equiv_simple
yosys equiv_induct
yosys equiv_status -assert
yosys log "MAPPING PROVED EQUAL"

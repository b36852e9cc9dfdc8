# ------------------------------------------------------------------------------
# map_small.tcl    Yosys mapping of small.v onto a Liberty library
# ------------------------------------------------------------------------------
# Usage: SDS_LIBERTY=x.lib SDS_DESIGN=small.v SDS_STAT=stat.json \
#        SDS_MAPPED=mapped.v SDS_MAPPER=abc yosys -q -c map_small.tcl
# ABC refuses a library with fewer than three cell classes. For such a library
# (an inverter alone) SDS_MAPPER=extract matches the cells' own logic instead.
# The mapped netlist is proved equal to the source by prove_mapped.tcl.

foreach name {SDS_LIBERTY SDS_DESIGN SDS_STAT SDS_MAPPED SDS_MAPPER} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "environment variable $name is not set"
    }
}
set liberty $::env(SDS_LIBERTY)
set design  $::env(SDS_DESIGN)
set mapper  $::env(SDS_MAPPER)
if {$mapper ne "abc" && $mapper ne "extract"} {
    error "SDS_MAPPER must be abc or extract, not $mapper"
}

# ==== cell logic for extract ==================================================
if {$mapper eq "extract"} {
    yosys read_liberty $liberty
    yosys design -save library_cells
    yosys design -reset
}

# ==== read ====================================================================
yosys read_liberty -lib $liberty
yosys read_verilog $design
yosys hierarchy -check -top small

# ==== map =====================================================================
yosys synth -top small -flatten
if {$mapper eq "abc"} {
    yosys abc -liberty $liberty
} else {
    yosys extract -map %library_cells
}
yosys opt_clean -purge

# ==== statistics and netlist ==================================================
yosys stat -liberty $liberty
yosys tee -q -o $::env(SDS_STAT) stat -json -liberty $liberty
yosys write_verilog -noattr $::env(SDS_MAPPED)

# ------------------------------------------------------------------------------
# read_spef.tcl    OpenSTA read check of a route SPEF
# ------------------------------------------------------------------------------
# Usage: SDS_LIBERTY=a.lib SDS_VERILOG=a.v SDS_TOP=top SDS_SPEF=a.spef SDS_NET=net \
#        sta -no_init -no_splash -exit read_spef.tcl
# sta passes no script arguments, so the inputs come from the environment.
# The last line is "SPEF READ OK <net> <wire capacitance in F>".

proc fail {message} {
    puts "Error: $message"
    exit 1
}

# ==== inputs ==================================================================
foreach name {SDS_LIBERTY SDS_VERILOG SDS_TOP SDS_SPEF SDS_NET} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set"
    }
}
foreach name {SDS_LIBERTY SDS_VERILOG SDS_SPEF} {
    if {![file readable $::env($name)]} {
        fail "cannot read $::env($name) ($name)"
    }
}
set net_name $::env(SDS_NET)

# ==== design ==================================================================
if {[catch {read_liberty $::env(SDS_LIBERTY)} message]} {
    fail "read_liberty failed: $message"
}
if {[catch {read_verilog $::env(SDS_VERILOG)} message]} {
    fail "read_verilog failed: $message"
}
if {[catch {link_design $::env(SDS_TOP)} linked] || $linked != 1} {
    fail "link_design $::env(SDS_TOP) failed: $linked"
}

# ==== parasitics ==============================================================
# read_spef returns 1 after a read. A syntax error raises a Tcl error, but a
# file cut short can still annotate the nets read before the cut.
if {[catch {read_spef $::env(SDS_SPEF)} read] || $read != 1} {
    fail "read_spef failed: $read"
}

set net [get_nets -quiet $net_name]
if {$net eq "" || $net eq "NULL"} {
    fail "net $net_name is not in the design"
}
set drivers [sta::net_driver_pins $net]
if {[llength $drivers] != 1} {
    fail "net $net_name has [llength $drivers] drivers, not 1"
}
set driver [get_full_name [lindex $drivers 0]]

# annotation of the driver
with_output_to_variable annotation { report_parasitic_annotation -report_unannotated }
foreach line [split $annotation "\n"] {
    if {[string trim $line] eq $driver} {
        fail "driver $driver of net $net_name is not annotated by the SPEF"
    }
}
set wire_capacitance [$net wire_capacitance [sta::cmd_scene] max]
if {!([string is double -strict $wire_capacitance] && $wire_capacitance > 0.0)} {
    fail "net $net_name has no wire capacitance after read_spef ($wire_capacitance)"
}

puts [format "SPEF READ OK %s %.9g" $net_name $wire_capacitance]

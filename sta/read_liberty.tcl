# ------------------------------------------------------------------------------
# read_liberty.tcl    OpenSTA read check of Liberty files
# ------------------------------------------------------------------------------
# Usage: SDS_LIBERTY_FILES=a.lib:b.lib sta -no_init -no_splash -exit read_liberty.tcl
# sta passes no script arguments, so the file list comes from the environment.

# ==== file list ===============================================================
set liberty_files {}
if {[info exists ::argv] && [llength $::argv] > 0} {
    set liberty_files $::argv
} elseif {[info exists ::env(SDS_LIBERTY_FILES)]} {
    foreach path [split $::env(SDS_LIBERTY_FILES) ":"] {
        if {$path ne ""} { lappend liberty_files $path }
    }
}
if {[llength $liberty_files] == 0} {
    puts "Error: no Liberty files given (set SDS_LIBERTY_FILES)"
    exit 1
}

# ==== read ====================================================================
foreach path $liberty_files {
    if {![file readable $path]} {
        puts "Error: cannot read $path"
        exit 1
    }
    if {[catch {read_liberty $path} message]} {
        puts "Error: read_liberty failed: $message"
        exit 1
    }
}

# ==== cell count ==============================================================
set cell_count 0
foreach library [get_libs *] {
    incr cell_count [llength [get_lib_cells [get_name $library]/*]]
}
if {[llength [get_libs *]] != [llength $liberty_files]} {
    puts "Error: [llength $liberty_files] files read but [llength [get_libs *]] libraries loaded"
    exit 1
}
puts "LIBERTY READ OK $cell_count"

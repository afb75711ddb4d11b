# ============================================================================
# read_lib.tcl : read the Liberty and time the mapped counter
# ============================================================================

# Run from the repository root by sta_run.sh, which fails the run on any
# Warning or Error line. The Liberty path comes in STA_LIBERTY.

set liberty   $::env(STA_LIBERTY)
set kit_dir   build/sta/kit
set netlist   build/sta/counter_mapped.v
set period    500
set flop_cell DFFHQNx1_ASAP7_75t_R
set cells     [dict create \
    DFFHQNx1_ASAP7_75t_R {CLK D QN} \
    DHLx1_ASAP7_75t_R    {CLK D Q}]

# ---- Liberty ---------------------------------------------------------------
read_liberty $liberty

set libraries [get_libs *]
if {[llength $libraries] != 1} {
    error "expected one library in $liberty, found [llength $libraries]"
}
set library [get_name [lindex $libraries 0]]
if {![string match charge_ledger_* $library]} {
    error "library name $library does not start with charge_ledger_"
}
dict for {cell pins} $cells {
    if {[llength [get_lib_cells -quiet $library/$cell]] != 1} {
        error "cell $cell missing from $library"
    }
    foreach pin $pins {
        if {[llength [get_lib_pins -quiet $library/$cell/$pin]] != 1} {
            error "pin $pin missing from $library/$cell"
        }
    }
}
puts "read_lib: $library read, cells [join [dict keys $cells] {, }]"

# ---- kit logic -------------------------------------------------------------
# FAx1 and HAxp5 in the kit SIMPLE library carry timing groups on output
# pins, which OpenSTA reports as message 1212. It is silenced for the kit
# files only, so the Liberty under test is still checked for it.
suppress_msg 1212
foreach family {simple invbuf ao oa} {
    read_liberty $kit_dir/$family.lib
}
unsuppress_msg 1212

# ---- link ------------------------------------------------------------------
read_verilog $netlist
link_design counter

set flops [get_cells -filter "ref_name == $flop_cell"]
if {[llength $flops] != 4} {
    error "expected 4 $flop_cell instances, found [llength $flops]"
}
foreach flop $flops {
    set owner [get_name [get_property [get_property $flop liberty_cell] library]]
    if {$owner ne $library} {
        error "[get_full_name $flop] is bound to $owner, not $library"
    }
}

# ---- timing ----------------------------------------------------------------
# The worst register path is not yet held to a transistor-level run; it
# stands in signoff/pending as build:check:timed-path.
create_clock -name clk -period $period [get_ports clk]
report_checks -path_delay min_max
puts [format "read_lib: counter linked, %d flops" [llength $flops]]

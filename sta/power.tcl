# ============================================================================
# power.tcl : one-flop power report on the Liberty under test
# ============================================================================

# Run from the repository root by sta_run.sh. The Liberty path comes in
# STA_LIBERTY.

set liberty  $::env(STA_LIBERTY)
set period   500
set activity 0.1

# ---- design ----------------------------------------------------------------
read_liberty $liberty
read_verilog sta/one_flop.v
link_design one_flop

# ---- activity --------------------------------------------------------------
# OpenSTA refuses set_power_activity on a clocked port (warning 310), so the
# clock pin toggles twice per period as defined by create_clock.
create_clock -name clk -period $period [get_ports clk]
set_power_activity -global -activity $activity
set_power_activity -input_ports d -activity $activity -duty 0.5

# ---- report ----------------------------------------------------------------
sta::redirect_string_begin
report_power -digits 6
set report [sta::redirect_string_end]
puts -nonewline $report
report_power -instances [get_cells flop] -digits 6

set number {[-+0-9.eE]+}
if {![regexp -line "^Total +($number) +($number) +($number) +($number) " \
        $report -> internal switching leakage total]} {
    error "no Total row in report_power output"
}
if {!($internal > 0)} {
    error "internal power is $internal W with the clock running"
}
puts [format "power: total %.6e W (internal %.6e, switching %.6e, leakage %.6e)" \
    $total $internal $switching $leakage]

# ============================================================================
# power.tcl : one-flop timing and power at a set data activity
# ============================================================================

# Run from the repository root by `charge-ledger sta-power`, which sets every
# value below from its ngspice run of the same stimulus. Times are in ps and
# loads in fF, the units of the Liberty under test.

foreach name {STA_LIBERTY STA_NETLIST STA_PERIOD STA_ACTIVITY STA_DUTY
              STA_CLOCK_RISE STA_CLOCK_FALL STA_DATA_RISE STA_DATA_FALL STA_LOAD} {
    if {![info exists ::env($name)]} {
        error "$name is not set"
    }
}
set liberty       $::env(STA_LIBERTY)
set period        $::env(STA_PERIOD)
set activity      $::env(STA_ACTIVITY)
set duty          $::env(STA_DUTY)
set data_phase    0.75

# ---- design ----------------------------------------------------------------
read_liberty $liberty
set library [get_name [lindex [get_libs *] 0]]
if {abs([sta::unit_scale time] / 1e-12 - 1) > 1e-6} {
    error "time unit of $library is not 1ps"
}
if {abs([sta::unit_scale capacitance] / 1e-15 - 1) > 1e-6} {
    error "capacitance unit of $library is not 1fF"
}
read_verilog $::env(STA_NETLIST)
link_design one_flop

# ---- constraints -----------------------------------------------------------
# The clock is ideal, so its slew at the flop is the clock transition. D
# arrives three quarters into the cycle, in the clock's low phase, as in the
# ngspice run.
create_clock -name clk -period $period [get_ports clk]
set_clock_transition -rise $::env(STA_CLOCK_RISE) [get_clocks clk]
set_clock_transition -fall $::env(STA_CLOCK_FALL) [get_clocks clk]
set_input_transition -rise $::env(STA_DATA_RISE) [get_ports d]
set_input_transition -fall $::env(STA_DATA_FALL) [get_ports d]
set_input_delay [expr {$data_phase * $period}] -clock clk [get_ports d]
set_output_delay 0 -clock clk [get_ports qn]
set_load $::env(STA_LOAD) [get_ports qn]

# ---- timing ----------------------------------------------------------------
report_checks -path_delay min_max -fields {slew cap}
set slack [dict create]
foreach {path_delay role} {max setup min hold} {
    set ends [find_timing_paths -path_delay $path_delay -to [get_pins flop/D]]
    if {[llength $ends] != 1} {
        error "no $role check at flop/D"
    }
    dict set slack $role [get_property [lindex $ends 0] slack]
}

# ---- power -----------------------------------------------------------------
# OpenSTA refuses set_power_activity on a clocked port (warning 310), so the
# clock pin toggles twice per period as create_clock defines it. No global
# activity is set, because it would override QN's, which follows D.
set_power_activity -input_ports d -activity $activity -duty $duty
report_power -instances [get_cells flop] -digits 6

set figures [sta::instance_power [get_cells flop] [sta::cmd_scene]]
if {[llength $figures] != 4} {
    error "instance_power gave [llength $figures] figures, 4 expected"
}
lassign $figures internal switching leakage total
puts [format "power: internal %.9e switching %.9e leakage %.9e total %.9e" \
    $internal $switching $leakage $total]
foreach pin {CLK D QN} {
    lassign [get_property [get_pins flop/$pin] activity] density pin_duty origin
    puts [format "activity: %s density %.9e duty %.6f origin %s" \
        $pin $density $pin_duty $origin]
}
puts [format "timing: setup %.3f hold %.3f" [dict get $slack setup] [dict get $slack hold]]

# ============================================================================
# gated.tcl : time two flops clocked through ICGx1
# ============================================================================

# Run from the repository root by sta_run.sh. The Liberty path comes in
# STA_LIBERTY.

set liberty     $::env(STA_LIBERTY)
set netlist     sta/gated.v
set period      500
set input_delay 100
set gate        gate
set flops       {flop0 flop1}
set cells       [dict create \
    ICGx1_ASAP7_75t_R    {CLK ENA SE GCLK} \
    DFFHQNx1_ASAP7_75t_R {CLK D QN}]

# ---- Liberty ---------------------------------------------------------------
read_liberty $liberty

set libraries [get_libs *]
if {[llength $libraries] != 1} {
    error "expected one library in $liberty, found [llength $libraries]"
}
set library [get_name [lindex $libraries 0]]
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

# The period and input delay are in ps, which OpenSTA takes in the units of
# the first library read.
set time_unit [sta::unit_scale time]
if {abs($time_unit / 1e-12 - 1) > 1e-6} {
    error "time unit of $library is $time_unit s, expected 1ps"
}

# ---- link ------------------------------------------------------------------
read_verilog $netlist
link_design gated

foreach instance [concat $gate $flops] {
    set cell [get_cells -quiet $instance]
    if {[llength $cell] != 1} {
        error "instance $instance missing from gated"
    }
    set owner [get_name [get_property [get_property $cell liberty_cell] library]]
    if {$owner ne $library} {
        error "$instance is bound to $owner, not $library"
    }
}

# ---- constraints -----------------------------------------------------------
# The clock is propagated so that the flop capture edges carry the
# CLK to GCLK delay of the ICGx1 under test.
create_clock -name clk -period $period [get_ports clk]
set_propagated_clock [all_clocks]
set_input_delay $input_delay -clock clk [get_ports {en se d0 d1}]

# ---- gated clock -----------------------------------------------------------
foreach flop $flops {
    set pin [get_pins $flop/CLK]
    set drivers [get_pins -quiet -of_objects [get_nets -of_objects $pin] \
        -filter "direction == output"]
    if {[llength $drivers] != 1 || [get_full_name $drivers] ne "$gate/GCLK"} {
        error "$flop/CLK is not driven by $gate/GCLK"
    }
    set clocks {}
    foreach clock [get_property $pin clocks] {
        lappend clocks [get_name $clock]
    }
    if {"clk" ni $clocks} {
        error "clock clk does not reach $flop/CLK through $gate/GCLK"
    }
}

# ---- setup and hold --------------------------------------------------------
report_checks -path_delay min_max -format full_clock_expanded

set expected [list $gate/ENA $gate/SE]
foreach flop $flops {
    lappend expected $flop/D
}
set worst [dict create setup {} hold {}]
set found [dict create]
foreach end [find_timing_paths -path_delay min_max \
                 -group_path_count 100 -endpoint_path_count 1] {
    set endpoint [get_full_name [$end pin]]
    set role [$end check_role]
    set slack [get_property $end slack]
    if {![$end is_check] || ![dict exists $worst $role]} {
        error "unexpected $role end point at $endpoint"
    }
    if {$slack < 0} {
        error [format "%s slack at %s is %.2f ps" $role $endpoint $slack]
    }
    if {![string match $gate/* $endpoint]} {
        set clock_pins {}
        foreach pin [[$end target_clk_path] pins] {
            lappend clock_pins [get_full_name $pin]
        }
        if {"$gate/GCLK" ni $clock_pins} {
            error "capture clock of $endpoint does not pass $gate/GCLK"
        }
    }
    dict lappend found $role $endpoint
    if {[dict get $worst $role] eq "" || $slack < [dict get $worst $role]} {
        dict set worst $role $slack
    }
}
foreach role {setup hold} {
    foreach endpoint $expected {
        if {![dict exists $found $role] || $endpoint ni [dict get $found $role]} {
            error "no $role check at $endpoint"
        }
    }
}

# ---- clock gating check ----------------------------------------------------
# An ICG has no ENA to GCLK arc, so OpenSTA infers no gated clock check here
# and report_check_types -clock_gating_setup stays empty. The gating check is
# the library setup and hold of ENA, which OpenSTA labels a clock gating-check
# end point only when the cell carries clock_gating_integrated_cell.
set number     {[-+0-9.eE]+}
set gating_end "^Endpoint: $gate \\((rising|falling) clock gating-check end-point clocked by clk\\)$"
foreach {path_delay role} {max setup min hold} {
    sta::redirect_string_begin
    report_checks -path_delay $path_delay -to [get_pins $gate/ENA] \
        -format full_clock_expanded
    set report [sta::redirect_string_end]
    puts -nonewline $report

    if {![regexp -line $gating_end $report]} {
        error "no clock gating $role check at $gate/ENA"
    }
    if {![regexp -line "^Path Type: $path_delay$" $report]} {
        error "report at $gate/ENA is not a $path_delay path"
    }
    if {![regexp -line "^ +($number) +slack \\((MET|VIOLATED)\\)$" \
            $report -> slack state]} {
        error "no slack line in the $role report at $gate/ENA"
    }
    if {$state ne "MET" || $slack < 0} {
        error [format "clock gating %s slack at %s/ENA is %.2f ps" $role $gate $slack]
    }
    dict set gating $role $slack
}

puts [format "gated: worst setup %.2f ps, worst hold %.2f ps; %s/ENA clock gating setup %.2f ps, hold %.2f ps" \
    [dict get $worst setup] [dict get $worst hold] $gate \
    [dict get $gating setup] [dict get $gating hold]]

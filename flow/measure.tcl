set results build/flow/results/sky130hd/chrono_logic/base
foreach file [list $::env(LIBERTY) $results/6_final.odb $results/6_final.spef flow/chrono_logic.sdc] {
    if {![file readable $file]} { error "cannot read $file" }
}

set sta_recovery_removal_checks_enabled 1
read_liberty $::env(LIBERTY)
read_db $results/6_final.odb
read_spef $results/6_final.spef

array set no_keys {}
set scene [sta::parse_scene_or_default no_keys]
set figures [dict create]

proc only_cell {pattern} {
    set cells [get_cells -quiet $pattern]
    if {[llength $cells] != 1} { error "expected one instance $pattern, found [llength $cells]" }
    return $cells
}

proc worst_arrival {pin} {
    sta::find_timing_cmd 1
    set vertex [lindex [[sta::find_pin $pin] vertices] 0]
    set path [sta::vertex_worst_arrival_path_rf $vertex rise max]
    if {$path eq "NULL"} { error "no clock arrival at $pin" }
    return [$path arrival]
}

proc wire_capacitance {net} {
    set capacitance [[sta::find_net $net] wire_capacitance $::scene max]
    if {$capacitance <= 0} { error "no routed parasitics on $net" }
    return $capacitance
}

# SYNCHRONISERS AND CLOCK GATE
set s0 [only_cell {sync0.captured*}]
set s4 [only_cell {sync4.captured*}]
foreach register [list $s0 $s4] {
    if {[get_property $register ref_name] ne "sky130_fd_sc_hd__dfrtp_1"} {
        error "[get_full_name $register] is [get_property $register ref_name], not the simulated dfrtp_1"
    }
}
set gate [only_cell {gate0.icg}]
set gated_clock [get_full_name [get_nets -of_objects [get_pins [get_full_name $gate]/GCLK]]]

# WIRE DELAY TO S0 AND S4
# Clocks with no driving cell, so the arrival is the routed wire's own delay.
# The driver and the lumped load are the aperture bench's part.
create_clock -name clk0 -period 1 [get_ports clk0]
create_clock -name clk4 -period 1 [get_ports clk4]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
set_propagated_clock [all_clocks]
dict set figures clk0_latency_ps [expr {[worst_arrival [get_full_name $s0]/CLK] * 1e12}]
dict set figures clk4_latency_ps [expr {[worst_arrival [get_full_name $s4]/CLK] * 1e12}]
sta::remove_clock_cmd [get_clocks clk0]
sta::remove_clock_cmd [get_clocks clk4]

# SLACK
read_sdc flow/chrono_logic.sdc
set_propagated_clock [all_clocks]
set setup [sta::worst_slack_cmd max]
set hold [sta::worst_slack_cmd min]
if {abs($setup) > 1e-6 || abs($hold) > 1e-6} { error "no constrained path: setup $setup s, hold $hold s" }
dict set figures setup_slack_ns [expr {$setup * 1e9}]
dict set figures hold_slack_ns [expr {$hold * 1e9}]

# CLOCK NETWORK
# Every buffer or inverter fed by CLK0, CLK4 or a clock gate counts, and the
# walk goes on through it and through every clock gate.
set buffers 0
set nets [list clk0 clk4]
set visited {}
while {[llength $nets]} {
    set nets [lassign $nets net]
    if {[dict exists $visited $net]} { continue }
    dict set visited $net 1
    foreach pin [get_pins -quiet -of_objects [get_nets $net] -filter "direction == input"] {
        set cell [get_cells -of_objects $pin]
        set lib_cell [get_lib_cells -of_objects $cell]
        set gate_output [get_pins -quiet [get_full_name $cell]/GCLK]
        if {[llength $gate_output]} {
            lappend nets [get_full_name [get_nets -of_objects $gate_output]]
        } elseif {[get_property $lib_cell is_buffer] || [get_property $lib_cell is_inverter]} {
            incr buffers
            foreach output [get_pins -of_objects $cell -filter "direction == output"] {
                lappend nets [get_full_name [get_nets -of_objects $output]]
            }
        }
    }
}
dict set figures clock_buffers $buffers
dict set figures clk0_wire_ff [expr {[wire_capacitance clk0] * 1e15}]
dict set figures clk4_wire_ff [expr {[wire_capacitance clk4] * 1e15}]
dict set figures gated_clock_wire_ff [expr {[wire_capacitance $gated_clock] * 1e15}]

# DETAILED ROUTER VIOLATIONS
set category [[ord::get_db_block] findMarkerCategory DRC]
if {$category eq "NULL"} { error "no detailed routing violations stored in $results/6_final.odb" }
dict set figures drc_violations [$category getMarkerCount]

set output [open $::env(FIGURES) w]
puts $output $figures
close $output

# CLOCK LOAD FOR THE APERTURE BENCH
# Wire and every sink pin, less the CLK pin of S0 (S4) that the bench
# instantiates itself.
if {[info exists ::env(CLOCK_LOAD)]} {
    set loads {}
    foreach {net register} [list clk0 $s0 clk4 $s4] {
        set clock_pin [[sta::find_pin [get_full_name $register]/CLK] liberty_port]
        set load [expr {[[sta::find_net $net] capacitance $scene max] - [$clock_pin capacitance $scene max]}]
        lappend loads [format "%s_load=%.4e" $net $load]
    }
    set output [open $::env(CLOCK_LOAD) w]
    puts $output "* routed CLK0 and CLK4, OpenRCX on the finished layout, pins from [file tail $::env(LIBERTY)]"
    puts $output ".param [join $loads]"
    close $output
}

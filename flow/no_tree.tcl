# The tree builder would balance S0 and S4 against the gated counter and put
# clock buffers ahead of them, which moves their apertures by several bins.
# It is handed every clock net as a net to skip, so it finds none to build,
# and the clocks are propagated here because it no longer does so itself.
set clock_nets [get_nets -of_objects [get_pins -hierarchical */GCLK]]
foreach clock [all_clocks] {
    foreach port [get_property $clock sources] {
        lappend clock_nets [get_nets [get_full_name $port]]
    }
}
set_cts_config -skip_nets $clock_nets
set_propagated_clock [all_clocks]

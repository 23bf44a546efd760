set libraries [dict create \
    slow sky130_fd_sc_hd__ss_n40C_1v60.lib \
    fast sky130_fd_sc_hd__ff_n40C_1v95.lib]
if {![info exists env(PDK_ROOT)]} { set env(PDK_ROOT) /opt/pdk }
set liberty_dir $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ONE LIBRARY A SESSION
dict for {library file} $libraries {
    set env(LIBERTY) $liberty_dir/$file
    set env(FIGURES) $env(SIGNOFF_DIR)/flow_$library.figures
    file delete $env(FIGURES)
    exec openroad -no_init -no_splash -exit flow/measure.tcl > $env(SIGNOFF_DIR)/flow_$library.log 2>@1
    set input [open $env(FIGURES)]
    dict set figures $library [read $input]
    close $input
}

# PER LIBRARY AND WORST
foreach name {setup_slack_ns hold_slack_ns} {
    set values {}
    dict for {library measured} $figures {
        set value [dict get $measured $name]
        lappend values $value
        puts [format "%s_%s_ns = %.4f" [string range $name 0 end-3] $library $value]
    }
    puts [format "%s = %.4f" $name [tcl::mathfunc::min {*}$values]]
}

set latencies {}
foreach clock {clk0 clk4} {
    dict for {library measured} $figures {
        set value [dict get $measured ${clock}_latency_ps]
        lappend latencies $value
        puts [format "%s_latency_%s_ps = %.3f" $clock $library $value]
    }
}
puts [format "clock_latency_ps = %.3f" [tcl::mathfunc::max {*}$latencies]]

# ROUTED DESIGN
set slow [dict get $figures slow]
foreach name {clock_buffers drc_violations} {
    puts "$name = [tcl::mathfunc::max {*}[lmap measured [dict values $figures] {dict get $measured $name}]]"
}
foreach name {clk0_wire_ff clk4_wire_ff gated_clock_wire_ff} {
    puts [format "%s = %.3f" $name [dict get $slow $name]]
}

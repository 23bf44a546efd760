# CLOCKS
# 2.30 ns is the fastest extracted ring period that bench ring measured over
# every corner and combination (2.307 ns at slow, -20 C, 1.98 V in the CI run
# of commit 768a9fe), rounded down to 10 ps.
set ring_period 2.30

create_clock -name clk0 -period $ring_period [get_ports clk0]
create_clock -name clk4 -period $ring_period -waveform [list [expr {$ring_period / 2}] $ring_period] [get_ports clk4]
create_clock -name sclk -period 10.0 [get_ports sclk]

# EN rises once a frame (every 1 ms) and stays high for at least 1.01 us.
create_clock -name en -period 1000000 -waveform {0 1010} [get_ports en]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
# fine_core drives CLK0 and CLK4 from inverters of 4 um PMOS and 2 um NMOS,
# and clkinv_4 is the nearest kit cell.
set_driving_cell -lib_cell sky130_fd_sc_hd__clkinv_4 -pin Y [get_ports {clk0 clk4}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {stop pd en sclk sload}]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y [get_ports {fine[*]}]
set_load 0.010 [get_ports sdo]

# READ-OUT PORTS
set_input_delay -clock sclk -max 2.0 [get_ports sload]
set_input_delay -clock sclk -min 0.1 [get_ports sload]
set_output_delay -clock sclk -max 2.0 [get_ports sdo]
set_output_delay -clock sclk -min 0.0 [get_ports sdo]

# ASYNCHRONOUS INPUTS
# These delays only give STOP, PD and F a reference clock. The bounds below
# replace the clock relation.
set_input_delay -clock clk0 0.0 [get_ports stop]
set_input_delay -clock sclk 0.0 [get_ports {pd fine[*]}]

# EXCEPTIONS
# STOP is asynchronous to every clock, and S0, S4 and EARLY are its
# synchronisers. The bound keeps its wire short, because its delay moves the
# apertures of S0 and S4.
set_max_delay 1.0 -ignore_clock_latency -from [get_ports stop]
set_false_path -hold -from [get_ports stop]

# PD edges come only while every clock is stopped (PD falls 300 ns before EN
# rises and rises after the read-out), so recovery is bounded by 10 ns and
# removal is not checked.
set_max_delay 10.0 -ignore_clock_latency -from [get_ports pd]
set_false_path -hold -from [get_ports pd]

# F[3:0] is held by the sampler latches from STOP until well after SLOAD.
set_max_delay 10.0 -ignore_clock_latency -from [get_ports {fine[*]}]
set_false_path -hold -from [get_ports {fine[*]}]

# The read-out loads the ring registers and EARLY only after EN has stopped
# the ring, so these crossings get one SCLK period.
set_max_delay 10.0 -ignore_clock_latency -from [get_clocks {clk0 clk4 en}] -to [get_clocks sclk]
set_false_path -hold -from [get_clocks {clk0 clk4 en}] -to [get_clocks sclk]

# grove_edge_logic timing, read flat (ports and leaf pins only)
current_design grove_edge_logic

# Clocks
create_clock -name clk50 -period 20 -waveform {0 10} [get_ports clk50]

# DIV at its fastest: the datasheet's highest band at ff_cold is 1.944 GHz, divided by N = 8
# gives 243 MHz, so 4.1 ns.
create_clock -name div -period 4.1 [get_ports div]

set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# EARLY and REF_LOST
# Both CLK50 edges follow a falling reference edge by a gate or two, and the sampler decides about
# 1 ns after the next rising reference edge, half a 10 ns reference period later. The design review
# (R35) puts EARLY about 6 ns after every CLK50 edge, and REF_LOST comes from the window's timeout
# on the same reference timing.
# -max is those 6 ns plus 1 ns of margin, -min takes off 1 ns for edge_gen's delay to CLK50.
set analog_inputs [get_ports {early ref_lost}]
set_input_delay -clock clk50 -max 7 $analog_inputs
set_input_delay -clock clk50 -min 5 $analog_inputs
set_input_delay -clock clk50 -clock_fall -add_delay -max 7 $analog_inputs
set_input_delay -clock clk50 -clock_fall -add_delay -min 5 $analog_inputs

# Serial port and reset
# SCK, CS_N and SDI are oversampled through two-flop synchronisers, so they get half a CLK50 period
# of input delay and no hold check. RST_N asserts asynchronously and is released through the
# reset synchronisers of both domains.
set serial_inputs [get_ports {sck cs_n sdi}]
set_input_delay -clock clk50 -max 10 $serial_inputs
set_input_delay -clock clk50 -min 0 $serial_inputs
set_false_path -hold -from $serial_inputs
set_input_delay -clock clk50 0 [get_ports rst_n]
set_false_path -from [get_ports rst_n]

# Outputs
# The analog side reads them 3 ns after CLK50 rises (UPDATE_SETTLE of the loop model).
set_output_delay -clock clk50 -max 17 [all_outputs]
set_output_delay -clock clk50 -min 0 [all_outputs]

# LOCK is gated with REF_LOST by a gate and no register, because CLK50 stops with the reference.
# The bound counts REF_LOST's 7 ns of input delay and LOCK's 17 ns of output delay, so the gate
# has 3 ns.
set_max_delay 27 -from [get_ports ref_lost] -to [get_ports lock]
set_false_path -hold -from [get_ports ref_lost] -to [get_ports lock]

# CLK50 and DIV crossings
# The two clocks are asynchronous. Every crossing goes into a two-flop synchroniser, and the Gray
# bus must arrive within one DIV period so that at most one bit is in flight.
set_max_delay -ignore_clock_latency 4.1 -from [get_clocks div] -to [get_clocks clk50]
set_max_delay -ignore_clock_latency 4.1 -from [get_clocks clk50] -to [get_clocks div]
set_false_path -hold -from [get_clocks div] -to [get_clocks clk50]
set_false_path -hold -from [get_clocks clk50] -to [get_clocks div]

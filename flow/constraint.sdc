# Constraints of kobrel_ctrl: CLKR from the slicer, 16 MHz.
current_design kobrel_ctrl

set period 62.5
create_clock -name clk_r -period $period [get_ports clk_r]
set_clock_uncertainty -setup 0.2 [get_clocks clk_r]
set_clock_uncertainty -hold 0.05 [get_clocks clk_r]

# 5% derate on cell and net delays: late paths 5% slower, early ones 5% faster.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Ports are driven and loaded like a neighbouring standard cell.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Synchronous outputs: clk_en, rdy and stop leave flops on clk_r. The
# receiver sees them 20% of the period after the edge at the latest, and
# holds them for no time.
set out_ports [get_ports {clk_en rdy stop}]
set_output_delay -max [expr {0.2 * $period}] -clock clk_r $out_ports
set_output_delay -min 0.0 -clock clk_r $out_ports

# Asynchronous inputs: det and en are sampled by two-flop synchronisers,
# bias_ok and ana_en clear the reset synchroniser at once (its release is
# synchronised). They have no phase to clk_r, so no setup or hold
# requirement applies. Each keeps a bound of 5 ns on its own wire and gates
# (clock latency ignored), so that placement keeps them short, and their
# hold and removal checks are false. The input delay of 0 only gives them
# an arrival for the bound.
set async_bound 5.0
set async_in [get_ports {det en bias_ok ana_en}]
set_input_delay 0.0 -clock clk_r $async_in
set_max_delay $async_bound -ignore_clock_latency -from $async_in
set_false_path -hold -from $async_in

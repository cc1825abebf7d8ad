current_design rx_sequencer

set period 20.0
set inputs [get_ports {rst_n wake_latch det}]
set outputs [all_outputs]

# clock
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__and2_1 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X $inputs
set_load 0.01 $outputs

# asynchronous inputs
# rst_n, the wake latch and det come from outside the clock domain. Each keeps a 2 ns
# bound from its pin to the registers and loses its hold check, so the flow never pads
# det with hold buffers that would move the point where det_q samples it. The one
# path from an input to an output (rst_n to latch_clear) is timed like any output.
set_input_delay 0 -clock clk $inputs
set_max_delay 2.0 -ignore_clock_latency -from $inputs -to [all_registers]
set_false_path -hold -from $inputs

# outputs into the kit buffers of the receive logic
set_output_delay -max 4.0 -clock clk $outputs
set_output_delay -min 0.0 -clock clk $outputs

# on-chip variation
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

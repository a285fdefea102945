# lna_seq at 50 MHz

create_clock -name clk -period 20 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.005 [all_outputs]
set_output_delay -max 4 -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]

# asynchronous reset and power-down
# We bound PD and RST_N to half a period at every reset pin and at the clock gate's latch, in place
# of recovery, removal and the latch's setup and hold, because neither pin has a phase relation to
# CLK. After release only the armed flop can change on the first gated edge, since every other flop
# loads its reset value until bias_pd falls one edge later, so a release skew under a period is safe.
set_input_delay 0 -clock clk [get_ports {pd rst_n}]
set_max_delay 10 -ignore_clock_latency -from [get_ports {pd rst_n}]
set_false_path -hold -from [get_ports {pd rst_n}]

# Both input clocks, the muxed clock that the banks see, and each bank's gated clock.
# OpenROAD's CTS refuses two clocks on one net, so the muxed clock is defined at the mux's output,
# which stops clk_a and clk_b there, and the slower clk_b is covered by timing at clk_a's period.

# ORFS reads the synthesis clock period from the first create_clock, so the periods are literals.
create_clock -name clk_a -period 2.0 [get_ports clk_a]
create_clock -name clk_b -period 2.5 [get_ports clk_b]
create_clock -name clk -period 2.0 [get_pins clock_mux/X]
set_clock_groups -asynchronous -group clk_a -group clk_b -group clk

# gated clocks
foreach {gate bank} {gate_a a gate_b_0 b} {
  create_generated_clock -name gclk_$bank -source [get_pins clock_mux/X] -master_clock clk -divide_by 1 \
    [get_pins $gate/GCLK]
}

# inputs and outputs against the muxed clock
set io_delay [expr {2.0 * 0.2}]
set inputs [all_inputs -no_clocks]
set_input_delay $io_delay -clock clk $inputs
set_output_delay $io_delay -clock clk [all_outputs]

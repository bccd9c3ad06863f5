# Rapsic logic constraints

current_design rapsic_logic

set clk_period 10000.0
# The analog side gets a fifth of the period at each port. comp settles some 5 us before the
# falling edge that reads it, and the phase drivers add tens of ns.
set io_fraction 0.2

# Window clock
create_clock -name clk -period $clk_period [get_ports clk]
# Uncertainty for the jitter of an off-chip 100 kHz source through two kit inverters
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Drive and load the ports
# The benches drive clk and rst_n through a kit inv_2, and comp comes from the comparator's nand2_1 latch.
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [get_ports {clk rst_n}]
set_driving_cell -lib_cell sky130_fd_sc_hd__nand2_1 -pin Y [get_ports comp]

# The heaviest output load is an inv_1 and a nand2_1 of the phase drivers (4.6 fF). Every output
# gets that plus about 5 fF of wire.
set_load 0.010 [all_outputs]

# Budget the analog side
set io_delay [expr {$io_fraction * $clk_period}]
set_input_delay -max $io_delay -clock clk [get_ports {comp rst_n}]
set_input_delay -min 0.0 -clock clk [get_ports {comp rst_n}]
set_output_delay -max $io_delay -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]

# Release of the reset synchroniser
# rst_n is asynchronous to clk and released through two flops, so its removal check at them is
# not a real constraint. Its recovery check stays to bound the path.
set_false_path -hold -from [get_ports rst_n]

# Derate every cell and net by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

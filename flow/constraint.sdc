current_design aegcsa_sequencer

set period 1000.0

create_clock -name clk -period $period [get_ports clk]

set_input_delay [expr {0.2 * $period}] -clock clk [all_inputs -no_clocks]
set_output_delay [expr {0.2 * $period}] -clock clk [all_outputs]

# each inj bit drives one minimum inverter of the injection array (about 2 fF),
# and 50 fF on every output leaves room for the wires
set_load 0.05 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

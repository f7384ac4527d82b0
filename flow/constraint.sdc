current_design budra_logic

set clk_period 31.25
set code_outputs [get_ports {code_p code_n}]
set element_outputs [get_ports {element_p1 element_p2 element_n1 element_n2}]
set mode_outputs [get_ports {c1_short c2_short legs_on tp_on}]

# CLOCK
create_clock -name clk -period $clk_period [get_ports clk]

# INPUTS
set_input_transition 0.1 [get_ports {clk test rst_n}]
set_driving_cell -lib_cell sg13g2_inv_1 [get_ports {above_hi above_lo}]

# The comparators evaluate while clk is low and their SR latches hold through the
# precharge, so above_hi and above_lo change only after the falling edge, half a
# period ahead of the register edge. 4 ns covers a slow decision at ss_cold.
set_input_delay -clock clk -clock_fall -max 4.0 [get_ports {above_hi above_lo}]
set_input_delay -clock clk -clock_fall -min 0.0 [get_ports {above_hi above_lo}]

# test is changed at the falling edge, away from the register edge
set_input_delay -clock clk -clock_fall 0.0 [get_ports {test rst_n}]

# rst_n is asynchronous. Its release must reach both registers within 2 ns of the
# pin, so that they leave reset in one cycle, and it has no removal check.
set_max_delay 2.0 -ignore_clock_latency -from [get_ports rst_n] -to [all_registers]
set_false_path -hold -from [get_ports rst_n]

# OUTPUT BUDGETS
# The loop's excess delay is half a period plus the clock-to-DAC delay, and the
# loop is fitted with the DAC's element and direct-path drives valid within 1 ns
# of the rising edge at the clk pin. The output delay holds that budget, clock
# tree included. The code only leaves the macro, for a register that takes it
# at the falling edge, so 2 ns leaves it more than 13 ns of set-up there.
set_output_delay -clock clk -max [expr {$clk_period - 1.0}] $element_outputs
set_output_delay -clock clk -min 0.0 $element_outputs
set_output_delay -clock clk -max [expr {$clk_period - 2.0}] $code_outputs
set_output_delay -clock clk -min 0.0 $code_outputs

# The mode outputs are decoded from test and rst_n alone, so their 2 ns budget
# counts from those pins.
set_max_delay 2.0 -from [get_ports {test rst_n}] -to $mode_outputs

# LOADS
# Switch gates at about 1.5 fF/um (tt, full swing) and 20 fF of wire a net: an
# element drive carries a 12 um element switch and a 3 um direct-path switch,
# and legs_on the four 16 um leg switches of the second integrator. A code pin
# gets 20 fF of wire and 25 fF for the gate that takes it outside the macro.
set_load 0.0425 $element_outputs
set_load 0.045 $code_outputs
set_load 0.02 [get_ports {c1_short c2_short tp_on}]
set_load 0.12 [get_ports legs_on]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

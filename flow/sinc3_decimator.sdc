# Constraints of the sinc3 decimator

create_clock -name clk -period 6666.7 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# ports
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# The decimator runs on the modulator clock inverted, so the comparator's bit
# changes half a period after this clock's rising edge and holds until the
# next one. We give bit_in and rst_n half a period and no minimum delay.
set_input_delay -clock clk -max 3333.35 [get_ports {bit_in rst_n}]
set_input_delay -clock clk -min 0 [get_ports {bit_in rst_n}]
set_output_delay -clock clk -max 1333.3 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

# 5% derate, early and late, on cells and nets
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

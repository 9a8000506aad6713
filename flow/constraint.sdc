# Timing of adc_digital at 1 MHz

create_clock -name clk -period 1000 [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]
set_clock_transition 0.5 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [get_ports {rst_n start d}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [get_ports clk]
set_load 0.02 [all_outputs]

# The comparator's SR latch changes d about 500 ns after the rising edge, on the
# falling-edge strobe, so d is given the second half of the period.
set_input_delay -clock clk -max 600 [get_ports d]
set_input_delay -clock clk -min 450 [get_ports d]

# rst_n and start come from host registers on the same clock
set_input_delay -clock clk -max 200 [get_ports {rst_n start}]
set_input_delay -clock clk -min 1 [get_ports {rst_n start}]

# rst_l and en_l go to clkgen's transistor buffers, which use them from the
# start of p1 and at the falling-edge strobe, so they must settle in half a period.
set_output_delay -clock clk -max 500 [get_ports {rst_l en_l}]
set_output_delay -clock clk -min 0 [get_ports {rst_l en_l}]

# Results are read by the host on a later rising edge
set_output_delay -clock clk -max 200 [get_ports {done ovr code[*] sum[*]}]
set_output_delay -clock clk -min 0 [get_ports {done ovr code[*] sum[*]}]

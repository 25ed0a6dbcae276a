# ----------------------------------------------------------------------------------------------------
# constraint.sdc: acq_search at the 50 MHz bit clock
# ----------------------------------------------------------------------------------------------------

current_design acq_search

# ----------------------------------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------------------------------

create_clock -name clk -period 20 [get_ports clk]

# ----------------------------------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------------------------------

# Every register is on the falling edge. dout leaves the comparator 2 to 3 ns after the rising edge
# and must be valid 5 ns before the falling edge at the latest.
set_input_delay -clock clk -max 5.0 [get_ports dout]
set_input_delay -clock clk -min 2.0 [get_ports dout]

# rst_n is released in the low phase (5 ns after the falling edge in the link bench). It is timed
# from the falling edge, so its recovery is checked against the next one.
set_input_delay -clock clk -clock_fall -max 10.0 [get_ports rst_n]
set_input_delay -clock clk -clock_fall -min 1.0  [get_ports rst_n]

# code steers the template delay, which must settle in the low half-period ahead of the next pulse.
# The outputs must be valid 2 ns before the rising edge, which leaves them 8 ns from the falling edge
# and the delay line 2 ns to follow.
set_output_delay -clock clk -max 2.0 [get_ports {code[*] locked}]
set_output_delay -clock clk -min 0.0 [get_ports {code[*] locked}]

# drivers and loads
set_driving_cell -lib_cell sg13g2_inv_1 -pin Y [get_ports {dout rst_n}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
set_load 0.005 [all_outputs]

# ----------------------------------------------------------------------------------------------------
# Derates
# ----------------------------------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# Gemsaf calibration logic constraints

current_design gemsaf_cal

# 16 MHz clock
set clock_period 62.5
create_clock -name clk -period $clock_period [get_ports clk]
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# on-chip variation derate
set derate_pct 5
set_timing_derate -early [expr {1.0 - $derate_pct / 100.0}]
set_timing_derate -late [expr {1.0 + $derate_pct / 100.0}]

# Inputs
# The bench releases RST_N between clock edges, so its recovery is checked at half a period.
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports {band[*] comp rst_n}]
set_input_delay [expr {0.2 * $clock_period}] -clock clk [get_ports {band[*] comp}]
set_input_delay [expr {0.5 * $clock_period}] -clock clk [get_ports rst_n]

# Outputs
# Each output drives one kit buffer (3.5 fF) and its wire.
set_load 0.01 [all_outputs]
set_output_delay [expr {0.2 * $clock_period}] -clock clk [all_outputs]

# ----------------------------------------------------------------------------
# constraint.sdc : chivra_duty clock, ports and derates
# ----------------------------------------------------------------------------
current_design chivra_duty

# ----------------------------------------------------------------------------
# clock
# ----------------------------------------------------------------------------
# 50 MHz, as CLK_PERIOD_PS in config.mk sets the controller's least lead
set period      20.0
set input_max   [expr {0.20 * $period}]
set input_min   [expr {0.05 * $period}]
set output_max  [expr {0.20 * $period}]
set output_min  0.0

create_clock -name clk -period $period [get_ports clk]

# ----------------------------------------------------------------------------
# ports
# ----------------------------------------------------------------------------
set inputs  [all_inputs -no_clocks]
set outputs [all_outputs]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load 0.02 $outputs

# The settings and run come from registers on clk elsewhere on the chip, and
# rst_n from a synchroniser on clk, so every input is timed against clk.
set_input_delay  -clock clk -max $input_max  $inputs
set_input_delay  -clock clk -min $input_min  $inputs
set_output_delay -clock clk -max $output_max $outputs
set_output_delay -clock clk -min $output_min $outputs

# ----------------------------------------------------------------------------
# derates
# ----------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05

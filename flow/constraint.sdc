# ----------------------------------------------------------------------------
# constraint.sdc  Controller timing for the ORFS flow
# ----------------------------------------------------------------------------
current_design kulon_ctrl

# ---- clock -----------------------------------------------------------------
set clk_period 3906.25
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.20 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ---- derates ---------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---- environment -----------------------------------------------------------
set inputs [delete_from_list [all_inputs] [get_ports clk]]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_load 0.010 [all_outputs]

# ---- ports -----------------------------------------------------------------
# BIT settles about 20 ns after the rise of CLK and holds until the next
# decision; 100 ns leaves room for the macro's slow corner.
set_input_delay  -clock clk -max 100.0 $inputs
set_input_delay  -clock clk -min   0.0 $inputs

# CHOP must settle within 1 us of the rise of CLK, and every other output
# is held to the same window.
set_output_delay -clock clk -max [expr {$clk_period - 1000.0}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

#---------------------------------------------------------------------------
# constraint.sdc  march self-test clock, I/O and derate
#---------------------------------------------------------------------------
current_design march_bist

#--- clock ---------------------------------------------------------------------------
# The column's bench cycle: WE 1.5 to 5.5 ns, SEN 1.7 to 5.7 ns and LE 1.7 to
# 5.4 ns after the rising edge.
set clk_period 6.0
create_clock -name clk -period $clk_period [get_ports clk]

#--- inputs and outputs ----------------------------------------------------------------
# The address, D and the marks must be valid 0.5 ns before WE rises and
# t_as = 0.7 ns before SEN rises, so 1.0 ns after the edge. They may change
# at the edge, since every strobe of the cycle has ended by then.
set_output_delay [expr {$clk_period - 1.0}] -max -clock clk [all_outputs]
set_output_delay 0.0 -min -clock clk [all_outputs]

# DOUT is valid t_read = 1.5 ns after SEN rises and changes no sooner than the
# next SEN rise. start and rst_n come from a controller on the same clock.
set_input_delay 3.2 -max -clock clk [get_ports dout]
set_input_delay 1.7 -min -clock clk [get_ports dout]
set_input_delay 1.0 -clock clk [get_ports {start rst_n}]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs -no_clocks]
set_load 0.010 [all_outputs]

#--- on-chip variation ---------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05

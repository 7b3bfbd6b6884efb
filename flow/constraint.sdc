#---------------------------------------------------------------------------
# constraint.sdc  march self-test clock, I/O and derate
#---------------------------------------------------------------------------
current_design march_bist

#--- clock ---------------------------------------------------------------------------
set clk_period 10.0
create_clock -name clk -period $clk_period [get_ports clk]

#--- inputs and outputs ----------------------------------------------------------------
# DOUT is held by the column's latch from LE fall, well before the cycle ends.
set_input_delay  2.0 -clock clk [all_inputs -no_clocks]
set_output_delay 2.0 -clock clk [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs -no_clocks]
set_load 0.010 [all_outputs]

#--- on-chip variation ---------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05

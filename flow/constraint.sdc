# ------------------------------------------------------------------------------------------
# constraint.sdc  timing constraints of the sequencer
# ------------------------------------------------------------------------------------------
# Port budgets count from the mean clock arrival at the registers (/opt/signoff/sdc.tcl):
# before the tree they refer to the clock alone; once ::clock_tree_built is 1 they gain a
# reference pin at every corner. The flow sources this file again after clock tree
# synthesis (flow/post_cts.tcl).

set clk_period 15.625
source /opt/signoff/sdc.tcl

# ---- clock ---------------------------------------------------------------------------------
# 64 MHz, one tick of the readout sequence
create_clock -name clk -period $clk_period [get_ports clk]
# jitter of the bench's clock source and mismatch to the bench's own registers
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# ---- derates -------------------------------------------------------------------------------
# 5 % on cells and nets, early and late, for local variation that the corners do not cover
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -net_delay  1.05

# ---- drivers and loads ---------------------------------------------------------------------
set inputs   [get_ports {rst_n expose}]
set outputs  [all_outputs]
set controls [get_ports {rst[*] sel[*] cs[*] phi1 phi2 phir}]
set status   [get_ports {valid pix[*] exp frame}]

# the clock arrives from a kit buffer at the end of the bench's tree
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
# rst_n and expose leave a register of the bench's domain through its weakest kit buffer
set_driving_cell -lib_cell sg13g2_buf_1 -pin X $inputs
# each control drives its 300 um wire to the level shifters (60 fF), as the top level does
set_load 0.060 $controls
# a status output meets one kit cell input over up to 40 um of wire
set_load 0.010 $status

# ---- port budgets --------------------------------------------------------------------------
set outside [at_mean_arrival clk]
# the bench moves rst_n and expose at or before the falling edge, half a tick after the rising one
set_input_delay {*}$outside -max [expr {$clk_period / 2}] $inputs
# a register of the same domain may move them right after the rising edge: no hold credit
set_input_delay {*}$outside -min 0.0 $inputs
# the level shifter and line driver behind each control take up to 5 ns
set_output_delay {*}$outside -max 5.0 $outputs
# the buffers and switches behind the outputs sample nothing: an output may not move before the edge
set_output_delay {*}$outside -min 0.0 $outputs

# ----------------------------------------------------------------------------
#  pips_ctrl.sdc   timing constraints of the conversion control
# ----------------------------------------------------------------------------

set period 31.25

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# Synchronous inputs and outputs
set_input_delay  [expr 0.2 * $period] -clock clk [get_ports {trig gain[*]}]
set_output_delay [expr 0.2 * $period] -clock clk [all_outputs]
set_load 0.01 [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]

# The StrongARM decides on the falling clock edge, so cmp arrives half a
# period after the rising edge that samples it.
set_input_delay [expr 0.5 * $period] -clock clk [get_ports cmp]

# en and rst_n reset every register at once. After the release the sequencer
# waits for a two-stage synchronizer, and only gain_code, which reloads every
# idle cycle, can take a new value at the first edge. wake is tied off in the
# channel. No path from these ports is timed.
set_false_path -from [get_ports {en rst_n wake[*]}]

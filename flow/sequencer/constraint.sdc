current_design sequencer

set period 15.625
create_clock -name clk -period $period [get_ports clk]

set data_inputs [list [get_ports rst_n] [get_ports load] [get_ports phase*]]
set code_outputs [list [get_ports pn] [get_ports dump]]
set bit_outputs [list [get_ports rx_bit] [get_ports bit_valid]]

# load, phase and rst_n come from registers of the receiver on the same clock
set_input_delay -max [expr {0.2 * $period}] -clock clk $data_inputs
set_input_delay -min 0 -clock clk $data_inputs

# dout leaves the slicer's latch after pk, which fires after the clock falls, and is
# taken at the next rise. 70% of the period covers the half period, pk and the decision
set_input_delay -max [expr {0.7 * $period}] -clock clk [get_ports dout]
set_input_delay -min [expr {0.5 * $period}] -clock clk [get_ports dout]

# pn and dump reach the clock generator's latches through a buf_2, and the whole circuit
# was run with them 3 ns after the clock rise. Required here by 2.5 ns (84% of the period
# as output delay), leaving the buffer its share
set_output_delay -max [expr {$period - 2.5}] -clock clk $code_outputs
set_output_delay -min 0 -clock clk $code_outputs

# rx_bit and bit_valid are taken by the receiver at the next rise
set_output_delay -max [expr {0.2 * $period}] -clock clk $bit_outputs
set_output_delay -min 0 -clock clk $bit_outputs

# buf_2 input and about 10 fF of wire on every output
set_load 0.012 [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]

# the 5% derate of sign-off, so that repair works to the same figure
set_timing_derate -early 0.95
set_timing_derate -late 1.05

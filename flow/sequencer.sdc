# spin_sequencer at 32 MHz on both clock edges
current_design spin_sequencer

set period 31.25
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# on-chip variation
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# Both inputs arrive through a kit buffer. rst_n comes from a register of the chip's
# digital part on the rising edge of the same clock.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_input_delay -clock clk -max 5.0 [get_ports rst_n]
set_input_delay -clock clk -min 1.0 [get_ports rst_n]

# Every output drives the A pin of a sky130_fd_sc_hd__buf_2 (1.7 fF) in the analog part
# over about 20 fF of wire. It must settle within 5.6 ns of the clock edge that moves it,
# about a third of the half period, so the switches keep their break-before-make gap. The
# outputs move on both edges, so both edges carry the budget.
set_load 0.022 [all_outputs]
set_output_delay -clock clk -max 10.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
set_output_delay -clock clk -clock_fall -max 10.0 -add_delay [all_outputs]
set_output_delay -clock clk -clock_fall -min 0.0 -add_delay [all_outputs]

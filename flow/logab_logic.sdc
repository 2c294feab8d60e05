# LOGAB logic: timing constraints for the OpenROAD flow (flow/config.mk) and the
# sign-off STA (flow/sta.tcl). Times in ns, loads in pF (the kit's Liberty units).

current_design logab_logic

# The 100 kHz bench clock: one period is one 10 us tick of the sequencer.
set clk_period 10000.0
create_clock -name clk -period $clk_period [get_ports clk]

# The clock comes from the implant's controller. Setup: 0.5 ns for its jitter
# from one edge to the next and for skew between its flops and ours. Hold is
# checked on one edge, where jitter does not count; 0.1 ns covers skew that the
# built tree does not show (the tree itself is propagated after CTS).
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]

set ctrl_inputs [list [get_ports rst_n] [get_ports wr_en] [get_ports {wr_word[*]}] [get_ports start]]

# Inputs (wr_en, wr_word, start, and the release of rst_n) are launched by the
# controller's flops on the same clock edge and cross the chip to here: a fifth
# of the period (2 us) is left for its clock-to-output and the wire, which is
# far more than either takes, so the budget sits with the controller.
set_input_delay -max [expr {0.2 * $clk_period}] -clock clk $ctrl_inputs
# For hold, no credit is taken for the controller's clock-to-output or wire:
# an input may change right at the clock edge.
set_input_delay -min 0.0 -clock clk $ctrl_inputs
# The controller drives each input through a small buffer.
set_driving_cell -lib_cell sg13g2_buf_2 -pin X $ctrl_inputs

# The comparator's decisions are taken at the edge that ends a quiet tick. They are
# not clocked, so the same 2 us is kept for them: a decision must be settled 8 us
# after the quiet tick starts.
set cmp_inputs [list [get_ports cmp_hi] [get_ports cmp_lo]]
set_input_delay -max [expr {0.2 * $clk_period}] -clock clk $cmp_inputs
set_input_delay -min 0.0 -clock clk $cmp_inputs
set_driving_cell -lib_cell sg13g2_buf_1 -pin X $cmp_inputs

# Outputs go to the analog channel, which has no clock: cath_en, anod_en and
# short_en into the level shifters (3.1..6.9 ns), ca and cc into the DACs' bit
# switches, grp2..grp4 to the mirrors' output groups, cmp_en and cmp_strobe to the
# comparator, busy, bal_err, armed, refused and err back to the controller. A fifth
# of the period (2 us) is kept for the level shifters, the DAC and mirror settling,
# and the controller's own input delay. The sequencer's break-before-make is one
# whole tick, so an edge that settles within 2 us keeps every phase apart.
set_output_delay -max [expr {0.2 * $clk_period}] -clock clk [all_outputs]
# No hold requirement at the receivers (level shifters and DAC switches are not
# clocked; the controller samples a tick later): an output may change at the edge.
set_output_delay -min 0.0 -clock clk [all_outputs]
# Load on each output: a level shifter's input is about 3 um2 of sg13_hv gate
# (inverter 2u/0.4u + 0.6u/0.45u, input NMOS 4u/0.45u, about 15 fF with overlap);
# a DAC bit line drives its NOR4 gate and pass switch (under 10 fF); the wire
# across the channel adds some 20 fF. 50 fF bounds every output.
set_load 0.05 [all_outputs]

# On-chip variation: every cell and net delay 5 % faster on early paths and 5 %
# slower on late ones, at both corners. It is set here rather than in the
# sign-off STA alone so that the flow repairs setup and hold with it as well.
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

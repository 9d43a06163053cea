# Texor READY sequencer (rtl/seq.sv): timing constraints for the stock
# OpenROAD flow (flow/config.mk) and for the read-back in flow/flow.tcl.
# Units are the Liberty's: ns and pF.

# The bench's 50 MHz clock (Texor specification, section 2). The flow's
# Makefile reads this literal line for ABC.
set clk_period 20.0
create_clock -name clk -period $clk_period [get_ports clk]

# Before the tree is built the clock is ideal; after it (POST_CTS_TCL sets
# clock_tree_built and reads this file again) its latency is the tree's own.
if { [info exists ::clock_tree_built] && $::clock_tree_built } {
    set_propagated_clock [all_clocks]
}

# 5 % on-chip variation on every cell and net delay, both ways (Texor
# specification, section 3: seq_setup_* and seq_hold_* rows).
set_timing_derate -early 0.95 -cell_delay -net_delay
set_timing_derate -late  1.05 -cell_delay -net_delay

# pd and rst_n are asynchronous to clk: PD is the same control event as the
# amplifier's PD, level-shifted by the chip's control logic, and rst_n is
# the supply domain's power-on reset (Texor architecture, section 2). Each
# reaches only the asynchronous preset and clear pins, through
# clear = pd | ~rst_n. Assertion acts at once. On release only pd_s1, the
# synchroniser's first stage, may change at the next edge, and it is the one
# allowed to go metastable; pd_s2 samples pd_s1 = 1, its preset value, and
# count and ready are held by pd_s2 = 1. No recovery or removal check from
# these ports, nor the asynchronous clear of ready, is a real constraint.
set_false_path -from [get_ports {pd rst_n}]

# READY goes to the chip's control logic, taken as clocked by the same
# 50 MHz clock: a fifth of the period (4 ns) is left outside for its wire
# and its register's setup; 0 ns at hold, since that register's clock is
# not earlier than this one's. READY's timing only shifts its rise by whole
# clocks, which the ready rows already count.
set_output_delay -clock clk -max [expr {0.2 * $clk_period}] [get_ports ready]
set_output_delay -clock clk -min 0.0 [get_ports ready]
# 10 fF: the control logic's input and a short wire.
set_load 0.01 [get_ports ready]

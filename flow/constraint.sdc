# ---------------------------------------------------------------------------
# constraint.sdc    Timing constraints of the self-test sequencer
# ---------------------------------------------------------------------------
# Units are the Liberty's: ns and pF.

current_design selftest_seq

# system clock, 4 MHz
set clk_period 250.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.50 [get_clocks clk]
set_clock_uncertainty -hold 0.10 [get_clocks clk]

# Comparator strobe: clk through the AND gate whose enable changes on the
# falling edge. Made on the port with -combinational, so that its latency
# follows the gate and not the enable's register.
create_generated_clock -name cmp_clk -source [get_ports clk] -combinational \
  [get_ports cmp_clk]

# drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs -no_clocks]
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_8 -pin X [get_ports clk]
set_load 0.02 [all_outputs]
set_max_transition 1.5 [current_design]

# 5% derates, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Tester inputs, asynchronous to clk: start and stable enter through
# two-flop synchronisers, rst_n through the reset synchroniser's clear,
# bulk_en_pin through the bulk_en mux. Only their wires are bounded; hold
# has no meaning for them.
set async_inputs [get_ports {rst_n start stable bulk_en_pin}]
set_input_delay 0.0 -clock clk $async_inputs
# asynchronous: bound, not timed
set_max_delay -ignore_clock_latency 10.0 -from $async_inputs
# asynchronous: no hold
set_false_path -hold -from $async_inputs

# Comparator decision, launched by the strobe's rising edge and resolved
# within a few ns. It is sampled half a period later and synchronised too,
# so 20 ns is margin, not need.
set_input_delay -max 20.0 -clock cmp_clk [get_ports cmp_q]
set_input_delay -min 0.0 -clock cmp_clk [get_ports cmp_q]

# Enables to the core and flags to the tester: quasi-static levels, read
# tens of ns after they move.
set out_max [expr {0.1 * $clk_period}]
set seq_outputs [get_ports {bulk_en det_en lo_req tone_req done pass_on pass_off}]
set_output_delay -max $out_max -clock clk $seq_outputs
set_output_delay -min 0.0 -clock clk $seq_outputs

# While no test runs, bulk_en_pin passes to bulk_en through a mux, with no
# clock. The bound adds the output's own budget, which it also counts.
set_max_delay -ignore_clock_latency [expr {10.0 + $out_max}] \
  -from [get_ports bulk_en_pin] -to [get_ports bulk_en]

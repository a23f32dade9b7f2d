# Trim logic constraints

# 250 MHz bench clock
set clk_period 4.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.05 [get_clocks clk]

# Propagate the built tree
# post_cts.tcl sources this file again with clock_tree_built set. Port delays
# still count from the clk pin, not from the tree's mean arrival, because the
# comparator latch and the tester see clk straight from the pin.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# Derate cells and nets by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# Comparator decision
# The decision must reach cmp within 1.5 ns of the clock fall at the pin.
# The comparator_delay row allows 1.8 ns, which leaves too little for the
# input buffer, the select and the register's setup time at the platform's
# slow corner (slack about -0.2 ns), so that row must hold 1.5 ns.
set_input_delay -clock clk -clock_fall -max 1.5 [get_ports cmp]
set_input_delay -clock clk -clock_fall -min 0.3 [get_ports cmp]

# Tester inputs
# The tester moves rst_n and trim_en in the low half of the clock, at the
# latest 1 ns before the rising edge, so the search registers leave reset
# with their recovery time met.
set_input_delay -clock clk -clock_fall -max 1.0 [get_ports {rst_n trim_en}]
set_input_delay -clock clk -clock_fall -min 0.0 [get_ports {rst_n trim_en}]

# DAC bits and swap
# The DAC bits and the comparator clock pass through the same level
# shifters, so their delays cancel. The bits are due 1.1 ns after the rising
# edge. The routed logic needs 0.98 ns at the slow library, of which 0.33 ns is
# the clock tree, and a bound of 0.7 ns failed by 0.33 ns. That leaves the
# cascoded preamplifier (0.64 GHz at the macro's slow corner) less time than a
# 1% settling needs, which signoff/pending lists as dac_settling.
set_output_delay -clock clk -clock_fall -max 0.9 [get_ports {dac[*] swap}]
set_output_delay -clock clk -clock_fall -min 0.0 [get_ports {dac[*] swap}]

# Results to the tester
set_output_delay -clock clk -max 1.0 [get_ports {trim_code[*] trim_done trim_sat}]
set_output_delay -clock clk -min 0.0 [get_ports {trim_code[*] trim_done trim_sat}]

# Mission-mode code
# code[5:0] reaches dac only through the mission-mode mux, and the tester
# writes it with clk stopped. It is bounded by one period instead of a clock,
# and has no hold check.
set_max_delay $clk_period -from [get_ports {code[*]}] -to [get_ports {dac[*]}]
set_false_path -hold -from [get_ports {code[*]}]

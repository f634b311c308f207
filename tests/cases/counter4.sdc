# counter4's constraints: one clock, the ports timed against it.  Values are few and each says where
# it comes from; a later issue traces them to a source of record.
#
# Units: ns and pF.  OpenSTA reads SDC numbers in the library's units; set_units makes it warn
# (Warning 345) if the library's units are not these, and jaggedpin counts any warning as a failure.
set_units -time ns -capacitance pF

# 10 ns: a round period far longer than any path of the counter (under 1 ns on either library), so
# every path meets it and the check is about the clock-to-Q stage and its constraint, not the slack.
create_clock -name clk -period 10 [get_ports clk]

# 0.1 ns and 0.01 pF: the input transition and load `jaggedpin check` times every cell at
# (check/libcheck.py); both lie inside every table's index range, ours and the shipped tables'.
# The clock is ideal, so its transition at the flops' CLK pins is set_clock_transition's, not the
# port's; without it OpenSTA takes 0, below the tables' first index.
set_clock_transition 0.1 [get_clocks clk]
set_input_transition 0.1 [delete_from_list [all_inputs] [get_ports clk]]
set_load 0.01 [all_outputs]

# 0 ns: the ports' outside world takes no part of the period; the paths are the netlist's own.
set_input_delay 0 -clock clk [delete_from_list [all_inputs] [get_ports clk]]
set_output_delay 0 -clock clk [all_outputs]

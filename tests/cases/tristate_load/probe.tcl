# How OpenSTA counts tri-state pins in a net's load (tests/test_tristate_load.py, sta_output.txt).
# Set lib (a copy of probe.lib) and top (one, two or rcvr of probe.v) before sourcing this.
read_liberty $lib
read_verilog [file join [file dirname [info script]] probe.v]
link_design $top
set_input_transition 0 [all_inputs]
set net [expr {[llength [get_ports -quiet z]] ? "z" : "n"}]
if {$net eq "z"} { set_load 0.002 [get_ports z] }
report_net -digits 5 $net
report_dcalc -from u1/A -to u1/Z -digits 5
report_dcalc -from u1/TE_B -to u1/Z -digits 5
report_checks -from [get_ports a] -unconstrained -fields {cap slew} -digits 5

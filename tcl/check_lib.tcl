# Read Liberty files and report one path through every cell instance of a netlist.
# Set by the caller: lib_files (list), verilog, top, input_transition (library time unit),
# load (library capacitance unit), instances (list of instance names), outputs (matching list
# of output pin names).
foreach lib $lib_files {
  read_liberty $lib
}
read_verilog $verilog
link_design $top
set_input_transition $input_transition [all_inputs]
set_load $load [all_outputs]
foreach inst $instances out $outputs {
  puts "jaggedpin-path $inst/$out"
  report_checks -unconstrained -through [get_pins $inst/$out] -digits 5
}

# Report a path of a Verilog netlist through our Liberty, once per input edge.
# Set by the caller: lib_files (list), verilog, top, in_port, out_port, slew_rise, slew_fall
# (library time unit: the input transition a real driver gives the path), load (library
# capacitance unit), sdf_file, spef_file ("" for none: annotate delays / parasitics), delay_calc
# ("" for OpenSTA's default delay calculator).
foreach lib $lib_files {
  read_liberty $lib
}
read_verilog $verilog
link_design $top
if {$delay_calc ne ""} {
  set_delay_calculator $delay_calc
}
if {$spef_file ne ""} {
  read_spef $spef_file
}
if {$sdf_file ne ""} {
  read_sdf $sdf_file
}
set_input_transition -rise $slew_rise [get_ports $in_port]
set_input_transition -fall $slew_fall [get_ports $in_port]
set_load $load [get_ports $out_port]
foreach edge {rise fall} {
  puts "jaggedpin-path $edge"
  report_checks -${edge}_from [get_ports $in_port] -to [get_ports $out_port] -unconstrained \
    -fields {slew capacitance input_pin} -digits 6
}

# Report the Release-3 path at several corners in one OpenSTA session (define_corners,
# read_liberty -corner), once per corner and input edge.
# Set by the caller: corners (list of names), lib_<corner> (Liberty file of that corner), verilog,
# top, in_port, out_port, load (library capacitance unit), and per corner slew_rise_<corner>,
# slew_fall_<corner> (library time unit: the input transition the driver gives at that corner).
define_corners {*}$corners
foreach c $corners {
  read_liberty -corner $c [set lib_$c]
}
read_verilog $verilog
link_design $top
set_load $load [get_ports $out_port]
foreach c $corners {
  # one design, one input transition at a time: the driver's slew differs by corner
  set_input_transition -rise [set slew_rise_$c] [get_ports $in_port]
  set_input_transition -fall [set slew_fall_$c] [get_ports $in_port]
  foreach edge {rise fall} {
    puts "jaggedpin-path $c $edge"
    report_checks -corner $c -${edge}_from [get_ports $in_port] -to [get_ports $out_port] -unconstrained \
      -fields {slew capacitance input_pin} -digits 6
  }
}

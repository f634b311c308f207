# jaggedpin's OpenSTA commands: small procs with keyed arguments (OpenSTA's own style,
# sta::parse_key_args), sourced by a script jaggedpin writes and called there.
# Times and capacitances are in the library's own units.

namespace eval jaggedpin {

# Read Liberty files (optionally into one of define_corners' corners), a Verilog netlist, and link it.
#   read_design -liberty {files} -verilog file -top module [-corner name]
proc read_design { args } {
  sta::parse_key_args "jaggedpin::read_design" args keys {-liberty -verilog -top -corner} flags {}
  foreach lib $keys(-liberty) {
    if { [info exists keys(-corner)] } {
      read_liberty -corner $keys(-corner) $lib
    } else {
      read_liberty $lib
    }
  }
  read_verilog $keys(-verilog)
  link_design $keys(-top)
}

# One corner's Liberty files for a multi-corner session (call define_corners first).
#   read_corner_liberty -corner name -liberty {files}
proc read_corner_liberty { args } {
  sta::parse_key_args "jaggedpin::read_corner_liberty" args keys {-corner -liberty} flags {}
  foreach lib $keys(-liberty) {
    read_liberty -corner $keys(-corner) $lib
  }
}

# One path through every listed instance's output pin, each preceded by a marker line
# "jaggedpin-path <instance>/<pin>".
#   report_cell_paths -instances {u0 u1} -outputs {Y X} -input_transition t -load c
proc report_cell_paths { args } {
  sta::parse_key_args "jaggedpin::report_cell_paths" args \
    keys {-instances -outputs -input_transition -load} flags {}
  set_input_transition $keys(-input_transition) [all_inputs]
  set_load $keys(-load) [all_outputs]
  foreach inst $keys(-instances) out $keys(-outputs) {
    puts "jaggedpin-path $inst/$out"
    report_checks -unconstrained -through [get_pins $inst/$out] -digits 5
  }
}

# Constant inputs, as the netlist ties them: set_case_analysis 0 (1) on every port of -zero (-one).
#   set_case_ports -zero {ports} -one {ports}
proc set_case_ports { args } {
  sta::parse_key_args "jaggedpin::set_case_ports" args keys {-zero -one} flags {}
  foreach {key value} {-zero 0 -one 1} {
    if { [info exists keys($key)] } {
      foreach port $keys($key) {
        set_case_analysis $value [get_ports $port]
      }
    }
  }
}

# The path from one port to another, once per input edge, each preceded by a marker line
# "jaggedpin-path [<tag> ]<edge>" (tag: -tag, else the corner's name).  -slew_rise/-slew_fall: the
# input transition a real driver gives the path; -sdf/-spef annotate delays/parasitics; -delay_calc
# names OpenSTA's calculator.
#   report_port_path -from in -to out -slew_rise r -slew_fall f -load c [-corner name] [-tag text]
#                    [-sdf file] [-spef file] [-delay_calc name]
proc report_port_path { args } {
  sta::parse_key_args "jaggedpin::report_port_path" args \
    keys {-from -to -slew_rise -slew_fall -load -corner -tag -sdf -spef -delay_calc} flags {}
  if { [info exists keys(-delay_calc)] && $keys(-delay_calc) ne "" } {
    set_delay_calculator $keys(-delay_calc)
  }
  if { [info exists keys(-spef)] && $keys(-spef) ne "" } {
    read_spef $keys(-spef)
  }
  if { [info exists keys(-sdf)] && $keys(-sdf) ne "" } {
    read_sdf $keys(-sdf)
  }
  set_input_transition -rise $keys(-slew_rise) [get_ports $keys(-from)]
  set_input_transition -fall $keys(-slew_fall) [get_ports $keys(-from)]
  set_load $keys(-load) [get_ports $keys(-to)]
  set corner_args {}
  set tag ""
  if { [info exists keys(-corner)] } {
    set corner_args [list -corner $keys(-corner)]
    set tag "$keys(-corner) "
  }
  if { [info exists keys(-tag)] } {
    set tag "$keys(-tag) "
  }
  foreach edge {rise fall} {
    puts "jaggedpin-path $tag$edge"
    report_checks {*}$corner_args -${edge}_from [get_ports $keys(-from)] -to [get_ports $keys(-to)] \
      -unconstrained -fields {slew capacitance input_pin} -digits 6
  }
}

# A registered design timed from its clock: read its SDC, then for every output port and each of its
# edges the path from the registers' clock pins (constrained paths only: an unconstrained one is
# "No paths found."), each preceded by a marker line "jaggedpin-path <port> <edge>".  The line
# "jaggedpin-no-registers" instead when OpenSTA finds no register clock pin (report_checks would stop
# the script on an empty -from).
#   report_register_paths -sdc file
proc report_register_paths { args } {
  sta::parse_key_args "jaggedpin::report_register_paths" args keys {-sdc} flags {}
  read_sdc $keys(-sdc)
  set clock_pins [all_registers -clock_pins]
  if { [llength $clock_pins] == 0 } {
    puts "jaggedpin-no-registers"
    return
  }
  foreach port [all_outputs] {
    foreach edge {rise fall} {
      puts "jaggedpin-path [get_full_name $port] $edge"
      report_checks -from $clock_pins -${edge}_to $port -path_delay max -format full \
        -fields {slew capacitance input_pin} -digits 6
    }
  }
}

# A registered design's setup (max) and hold (min) checks at its registers' data pins, after its SDC
# is read (report_register_paths reads it): the worst path of each, each preceded by the marker line
# "jaggedpin-check <max|min>"; its lines hold the library's setup or hold time and the slack.
#   report_register_checks
proc report_register_checks { args } {
  foreach kind {max min} {
    puts "jaggedpin-check $kind"
    report_checks -to [all_registers -data_pins] -path_delay $kind -format full -fields {slew} -digits 6
  }
}

}

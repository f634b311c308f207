* jaggedpin verification deck: ${cell} (${netlist_kind} netlist, unreduced) against ${liberty}
* conditions from that file's own header: supplies from its voltage_map, temperature its nom_temperature
.include "${model_lib}"
.include "${netlist_file}"
* pincap's driver cell (the kit's own netlist), else none
${driver}
.temp ${temperature}
.option ${options}

* supplies: one per pg_pin, at its voltage_name's voltage_map value
${supplies}

* the point marker (sim.runner checks plot k carries k)
${marker} ${marker_node} 0 0

* input sources, set point by point with alter
${inputs}

* each output: a 0 V sense source between the cell's pin and its node, a load capacitor, and on a
* tri-state output a hold network (a resistor to a source) set point by point
${outputs}

XDUT ${ports} ${cell}

.control
set strict_errorhandling
set filetype=binary
set appendwrite
save ${save}
${points}
quit
.endc
.end

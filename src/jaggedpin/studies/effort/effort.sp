* jaggedpin effort deck: ${cell} (${netlist_kind} netlist) at ${library} ${corner}
* each block is a chain: ideal ramp -> shaper (m x ${driver}) -> driver (m x ${driver}) -> cell pin,
* the cell's output loaded by a capacitor (or by copies of ${driver}); a 0 V source between the
* driver and the pin measures the pin's charge
* models: ${model_lib} section ${section}; temperature and supplies from the corner's Liberty header
.include "${model_lib}"
${includes}
.temp ${temperature}
.option ${options}

* supplies (voltage_map of the corner)
${supplies}

* point marker: set to the point's index before each analysis and written with it, so every
* plot of the raw file is checked to belong to its point
${marker} ${marker_node} 0 0

${blocks}

.control
set strict_errorhandling
set filetype=binary
set appendwrite
${commands}
quit
.endc
.end

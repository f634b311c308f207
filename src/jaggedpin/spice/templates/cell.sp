* jaggedpin deck: ${cell} (${netlist_kind} netlist) at ${library} ${corner}
* models: ${model_lib} section ${section}; temperature and supplies from the corner's Liberty header
.include "${model_lib}"
.include "${netlist_file}"
.temp ${temperature}
.option ${options}

* supplies (voltage_map of the corner)
${supplies}

* input sources: PWL, changed point by point with alter
${inputs}

* the cell under test
XDUT ${ports} ${cell}

* output loads: changed point by point with alter
${loads}

.control
set strict_errorhandling
set filetype=binary
set appendwrite
${commands}
quit
.endc
.end

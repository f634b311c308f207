* jaggedpin path deck: ${title}
* models: ${model_lib} section ${section}; temperature and supplies from the corner's Liberty header
.include "${model_lib}"
${includes}
.temp ${temperature}
.option ${options}

* supplies (voltage_map of the corner)
${supplies}

* point marker: set to the analysis index before each analysis and written with it
${marker} ${marker_node} 0 0

* the driver: an ideal ramp into ${driver}; its output is the path input, node in
vramp ramp 0 PWL(${ramp_pwl})
${driver_line}

* the path, stage by stage; side inputs tied to their non-controlling rail
${stages}

* wires: R and C of the modelled net(s), if any
${wires}

* the load at the path output
cl out 0 ${load}

.control
set strict_errorhandling
set filetype=binary
set appendwrite
${commands}
quit
.endc
.end

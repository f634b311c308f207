* jaggedpin Elmore bench: ${title}
* models: ${model_lib} section ${section}; temperature and supplies from the corner's Liberty header
.include "${model_lib}"
${includes}
.temp ${temperature}
.option ${options}

* supplies (voltage_map of the corner)
${supplies}

* point marker: set to the analysis index before each analysis and written with it
${marker} ${marker_node} 0 0

${body}

.control
set strict_errorhandling
set filetype=binary
set appendwrite
${commands}
quit
.endc
.end

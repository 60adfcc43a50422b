* rawcorner Z check deck: ${cell} ${related} to ${output}, ${label}
* ----------------------------------------------------------------------
* zcheck.sp  Direct runs of a three-state output at table points
* ----------------------------------------------------------------------
.lib "${models}" ${process}
.include "${netlist}"
.temp ${temp}
.option noinit

* ---- supply and bias pins ----------------------------------------------
${supplies}

* ---- held inputs, input edge and external load ---------------------------
${held}
vedge ${related} 0 pwl(${first_edge})
cext ${output} 0 ${first_load}

* ---- start or pull of the output ---------------------------------------
${output_lines}

xcell ${ports} ${cell}

.control
set num_threads=1
set filetype=binary
set appendwrite
${runs}
quit
.endc
.end

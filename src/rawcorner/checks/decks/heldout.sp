* rawcorner held-out constraint deck: ${cell} at ${corner}
* ----------------------------------------------------------------------
* heldout.sp  Flip-flop probes of setup and hold searches
* ----------------------------------------------------------------------
.lib "${models}" ${process}
.include "${netlist}"
.temp ${temp}
.option noinit

* ---- supply and bias pins ----------------------------------------------
${supplies}

* ---- clock, data and scan sources ---------------------------------------
${sources}

* ---- output load -------------------------------------------------------
cload ${output} 0 ${load}

xcell ${ports} ${cell}

.control
set num_threads=1
.endc
.end

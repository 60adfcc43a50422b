* rawcorner arc deck: ${cell} ${related} to ${output}, ${state}
* ----------------------------------------------------------------------
* arc.sp  Delay, transition and pin charge over one NLDM grid
* ----------------------------------------------------------------------
.lib "${models}" ${process}
.include "${netlist}"
.temp ${temp}
.option noinit

* ---- supplies ----------------------------------------------------------
vvpwr VPWR 0 ${vdd}
vvpb  VPB  0 ${vdd}
vvgnd VGND 0 0
vvnb  VNB  0 0

* ---- side inputs and stimulus -----------------------------------------
${side_sources}
vin ${related} 0 pulse(0 ${vdd} ${edge_delay} ${ramp} ${ramp} ${width} ${period})
cload ${output} 0 ${load}
${fixture}

xdut ${ports} ${cell}
.save v(${related}) v(${output}) i(vin)

.control
set num_threads=1
set filetype=binary
set appendwrite
${points}
quit
.endc
.end

* rawcorner clock deck: ${cell} ${related} to ${output}, ${state}
* ----------------------------------------------------------------------
* clock.sp  Clock to output over one NLDM grid, each edge after loading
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

* ---- clock, data and held inputs ---------------------------------------
vin ${related} 0 pwl(${clock})
vdata ${data} 0 pwl(${data_wave})
${side_sources}
cload ${output} 0 ${load}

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

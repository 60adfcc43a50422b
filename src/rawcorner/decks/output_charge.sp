* rawcorner output charge deck: ${cell} ${output} with the driver off
* ----------------------------------------------------------------------
* output_charge.sp  Charge into a three-state output over one ramp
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

* ---- inputs, and the ramp on the output ---------------------------------
${sources}
vz ${output} 0 pulse(0 ${vdd} ${edge_delay} ${ramp} ${ramp} ${width} ${period})

xdut ${ports} ${cell}
.save v(${output}) i(vz)

.control
set num_threads=1
set filetype=binary
set appendwrite
${points}
quit
.endc
.end

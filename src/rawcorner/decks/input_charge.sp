* rawcorner input charge deck: ${cell} ${pin}
* ----------------------------------------------------------------------
* input_charge.sp  Charge into one input over a ramp, per held state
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

* ---- held inputs and the ramp ------------------------------------------
${sources}
vin ${pin} 0 pulse(0 ${vdd} ${edge_delay} ${ramp} ${ramp} ${width} ${period})
${loads}

xdut ${ports} ${cell}
.save v(${pin}) i(vin)

.control
set num_threads=1
set filetype=binary
set appendwrite
${points}
quit
.endc
.end

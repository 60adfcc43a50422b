* rawcorner pin capacitance by AC small signal
* ----------------------------------------------------------------------
* pin_ac.sp  Input capacitance against bias, second simulation
* ----------------------------------------------------------------------
.lib "${models}" ${process}
.include "${netlist}"
.temp ${temp}

vvpwr VPWR 0 ${vdd}
vvpb  VPB  0 ${vdd}
vvgnd VGND 0 0
vvnb  VNB  0 0
vin ${pin} 0 dc 0 ac 1
cload ${output} 0 ${load}
xdut ${ports} ${cell}

.control
set num_threads=1
set filetype=binary
set appendwrite
${points}
quit
.endc
.end

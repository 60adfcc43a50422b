* ebufn_4 Z capacitance by AC small signal, TE_B high, A high
* ----------------------------------------------------------------------
* z_ac.sp  Output capacitance against bias, second simulation
* ----------------------------------------------------------------------
.lib "${models}" ${process}
.include "${netlist}"
.temp ${temp}

vvpwr VPWR 0 ${vdd}
vvpb  VPB  0 ${vdd}
vvgnd VGND 0 0
vvnb  VNB  0 0
va    A    0 ${vdd}
vte   TE_B 0 ${vdd}
vz    Z    0 dc 0 ac 1
xdut ${ports} ${cell}

.control
set num_threads=1
set filetype=binary
set appendwrite
${points}
quit
.endc
.end

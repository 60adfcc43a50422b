* rawcorner probe deck: ${cell} ${label}
* ----------------------------------------------------------------------
* probe.sp  Clock and data sources for one search by pipe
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
vclk CLK 0 pwl(${clock})
${sources}
cload Q 0 ${load}

xdut ${ports} ${cell}
.end

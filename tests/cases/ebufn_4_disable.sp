* ebufn_4 TE_B rising with Z pulled to the other rail, one grid point
* ----------------------------------------------------------------------
* ebufn_4_disable.sp  Second simulation of the disable delay
* ----------------------------------------------------------------------
.lib "${models}" tt
.include "${netlist}"
.temp 25

* ---- supplies ----------------------------------------------------------
vvpwr VPWR 0 1.8
vvpb  VPB  0 1.8
vvgnd VGND 0 0
vvnb  VNB  0 0

* ---- data input, the rising enable, the pull and the load --------------
va   A    0 ${data}
vte  TE_B 0 pwl(0 0 100p 0 ${edge_end} 1.8)
rpull Z ${rail} ${pull}
cload Z 0 ${load}

xdut A TE_B VGND VNB VPB VPWR Z sky130_fd_sc_hd__ebufn_4

.control
set num_threads=1
set filetype=binary
tran 0.5p ${tstop} 0 0.5p
write out.raw v(te_b) v(z)
quit
.endc
.end

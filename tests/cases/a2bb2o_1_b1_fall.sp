* a2bb2o_1 B1 falling from the DC state, A1_N A2_N B2 high, one grid point
* ----------------------------------------------------------------------
* a2bb2o_1_b1_fall.sp  Second simulation of one library entry
* ----------------------------------------------------------------------
.lib "${models}" tt
.include "${netlist}"
.temp 25

* ---- supplies ----------------------------------------------------------
vvpwr VPWR 0 1.8
vvpb  VPB  0 1.8
vvgnd VGND 0 0
vvnb  VNB  0 0

* ---- side inputs and the falling edge ----------------------------------
va1n A1_N 0 1.8
va2n A2_N 0 1.8
vb2  B2   0 1.8
vb1  B1   0 pwl(0 1.8 100p 1.8 ${edge_end} 0)
cload X 0 ${load}

xdut A1_N A2_N B1 B2 VGND VNB VPB VPWR X sky130_fd_sc_hd__a2bb2o_1

.control
set num_threads=1
set filetype=binary
tran 0.5p ${tstop} 0 0.5p
write out.raw v(b1) v(x)
quit
.endc
.end

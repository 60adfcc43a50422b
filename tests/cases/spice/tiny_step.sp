* rawcorner test deck: buf_8 transient stopped by its time step
* ----------------------------------------------------------------------
* tiny_step.sp  Time step far below the device models' resolution
* ----------------------------------------------------------------------
.lib "${models}" tt
.include "${cells}"

vvpwr VPWR 0 1.8
vvpb  VPB  0 1.8
vvgnd VGND 0 0
vvnb  VNB  0 0
xdut A VGND VNB VPB VPWR X sky130_fd_sc_hd__buf_8
vin A 0 pulse(0 1.8 0.1n 16.67p 16.67p 5n 20n)
cload X 0 1f

.control
set num_threads=1
set filetype=binary
echo ${mark} 0
tran 1p 10n 0 1e-18
write out.raw v(a) v(x)
quit
.endc
.end

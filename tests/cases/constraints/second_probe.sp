* rawcorner test deck: sdfxtp_1 probes around a searched constraint
* ----------------------------------------------------------------------
* second_probe.sp  Three runs of one flop probe, far, safe and short
* ----------------------------------------------------------------------
.lib "${models}" tt
.include "${netlist}"
.temp 25
.option noinit

* ---- supplies ----------------------------------------------------------
vpwr VPWR 0 1.8
vpb  VPB  0 1.8
vgnd VGND 0 0
vnb  VNB  0 0

* ---- clock, data and scan inputs ---------------------------------------
vclock CLK 0 pwl(${clock_far})
vdata  D   0 pwl(${data_far})
vscd   SCD 0 ${scd}
vsce   SCE 0 0
cq     Q   0 0.5f

xflop CLK D SCD SCE VGND VNB VPB VPWR Q sky130_fd_sc_hd__sdfxtp_1

.control
set num_threads=1
set filetype=binary
set appendwrite
tran 1p ${tstop} 0 1p
write out.raw v(clk) v(q)
alter @vclock[pwl] = [ ${clock_safe} ]
alter @vdata[pwl] = [ ${data_safe} ]
tran 1p ${tstop} 0 1p
write out.raw v(clk) v(q)
alter @vclock[pwl] = [ ${clock_short} ]
alter @vdata[pwl] = [ ${data_short} ]
tran 1p ${tstop} 0 1p
write out.raw v(clk) v(q)
quit
.endc
.end

* rawcorner test deck: sdfxtp_1 scan-enable setup after a scan-data history
* ----------------------------------------------------------------------
* scan_history.sp  Pipe deck of one SCE setup search, own sources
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
vclock CLK 0 pwl(${clock})
vdata  D   0 0
vscd   SCD 0 pwl(${scd})
vsce   SCE 0 pwl(${sce})
cq     Q   0 0.5f

xflop CLK D SCD SCE VGND VNB VPB VPWR Q sky130_fd_sc_hd__sdfxtp_1

.control
set num_threads=1
.endc
.end

* rawcorner held-out case: the flop's ports without devices
* ----------------------------------------------------------------------
* ports.spice  sdfxtp_1 subcircuit line for deck builds only
* ----------------------------------------------------------------------
.subckt sky130_fd_sc_hd__sdfxtp_1 CLK D SCD SCE VGND VNB VPB VPWR Q
.ends

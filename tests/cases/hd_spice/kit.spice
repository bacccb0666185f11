* two kit cells with the pin order of sky130_fd_sc_hd
.subckt sky130_fd_sc_hd__conb_1 VGND VNB VPB VPWR HI LO
.ends
.subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR
+ Y
.ends

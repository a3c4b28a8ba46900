* rm_nor2_1 two-input NOR of the match combine, schematic
* Pull-ups at 1.0 um, the widest single finger inside the row's n-well
.SUBCKT rm_nor2_1 A B VGND VNB VPB VPWR Y
XN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2 Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP1 p1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XP2 Y B p1 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ENDS rm_nor2_1

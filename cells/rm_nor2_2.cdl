* rm_nor2_2 two-input NOR of the word's match combine, schematic
* Two fingers a device: the n fingers in parallel, the p stack twice over
.SUBCKT rm_nor2_2 A B VGND VNB VPB VPWR Y
XN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN3 Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN4 Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP1 p1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XP2 Y B p1 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XP3 p2 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XP4 Y B p2 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ENDS rm_nor2_2

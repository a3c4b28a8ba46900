* rm_nand4_1 four-input NAND of the match combine, schematic
* n 0.65 um and p 1.0 um, the widths of the kit's nand4_1
.SUBCKT rm_nand4_1 A B C D VGND VNB VPB VPWR Y
XN1 Y A n1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2 n1 B n2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN3 n2 C n3 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN4 n3 D VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XP2 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XP3 Y C VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XP4 Y D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ENDS rm_nand4_1

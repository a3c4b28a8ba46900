* rm_nand4_2 four-input NAND of the word's combine, schematic
* Two n fingers of 0.65 um an input, their internal nodes shared; one p of 1.0 um an input
.SUBCKT rm_nand4_2 A B C D VGND VNB VPB VPWR Y
XN1A Y A n1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN1B Y A n1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2A n1 B n2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2B n1 B n2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN3A n2 C n3 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN3B n2 C n3 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN4A n3 D VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN4B n3 D VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XP2 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XP3 Y C VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XP4 Y D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ENDS rm_nand4_2

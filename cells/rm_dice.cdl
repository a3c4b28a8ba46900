* rm_dice STG DICE storage leaf, schematic
* group 1: PA NA PB ND WA WD; group 2: PC NC PD NB WC WB
.SUBCKT rm_dice WL BL1 nBL1 BL2 nBL2 VGND VNB VPB VPWR A B C D
XPA A D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNA A B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPB B A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XND D A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XWA A WL BL1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XWD D WL nBL1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPC C B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNC C D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPD D C VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNB B C VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XWC C WL BL2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XWB B WL nBL2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ENDS rm_dice

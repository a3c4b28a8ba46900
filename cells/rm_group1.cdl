* rm_group1 joint group 1 of the STG DICE, schematic
* storage half PA NA PB ND WA WD on A (own), B and D; XNOR half on IN1,
* key devices next to Y, n-enable B and p-enable A at the rails, driving Y while the
* bit stores 0; bodies tied by its own taps
.SUBCKT rm_group1 WL BL1 nBL1 IN1 VGND VPWR B D Y
XPA A D VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNA A B VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPB B A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XND D A VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XWA A WL BL1 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XWD D WL nBL1 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNE nen B VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNK Y IN1 nen VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPE pen A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XPK Y IN1 pen VPWR sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ENDS rm_group1

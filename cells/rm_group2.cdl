* rm_group2 joint group 2 of the STG DICE, schematic
* storage half PC NC PD NB WC WB on C (own), B and D; XNOR half on IN2,
* key devices next to Y, n-enable C and p-enable D at the rails, driving Y while the
* bit stores 1; bodies tied by its own taps
.SUBCKT rm_group2 WL BL2 nBL2 IN2 VGND VPWR B D Y
XPC C B VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNC C D VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPD D C VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNB B C VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XWC C WL BL2 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XWB B WL nBL2 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNE nen C VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNK Y IN2 nen VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPE pen D VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XPK Y IN2 pen VPWR sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ENDS rm_group2

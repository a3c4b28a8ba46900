* rm_trinv_1 three-state inverter, schematic
.SUBCKT rm_trinv_1 A EN ENB VGND VNB VPB VPWR Z
XMN1 nstack A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN2 Z EN nstack VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 pstack A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.75 l=0.15
XMP2 Z ENB pstack VPB sky130_fd_pr__pfet_01v8_hvt w=0.75 l=0.15
.ENDS rm_trinv_1

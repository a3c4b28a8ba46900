# A cell with logic whose inner node follows a pin that follows another

area 1.0
supply VPWR primary_power
supply VGND primary_ground
input EN
inout S
inout SB -complement S
output Y -function "!EN" -three_state "!S"
node N -same SB
verilog {assign Y = S ? ~EN : 1'bz;}

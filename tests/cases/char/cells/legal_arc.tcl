# An arc from the write enable that the legal rule holds low

area 1.0
supply VPWR primary_power
supply VGND primary_ground
input WL
input A
output Y -function "!A" -three_state "WL"
legal "!WL"
arc WL Y -type three_state_disable -sense positive_unate
verilog {assign Y = WL ? 1'bz : ~A;}

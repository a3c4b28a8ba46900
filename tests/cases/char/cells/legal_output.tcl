# A legal rule on an output

area 1.0
supply VPWR primary_power
supply VGND primary_ground
input A
output Y -function "!A"
legal "Y"
verilog {assign Y = ~A;}

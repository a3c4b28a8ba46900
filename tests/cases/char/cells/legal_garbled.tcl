# A legal rule cut off after an operator

area 1.0
supply VPWR primary_power
supply VGND primary_ground
input A
output Y -function "!A"
legal "!A&"
verilog {assign Y = ~A;}

# A legal rule on a pin the cell does not have

area 1.0
supply VPWR primary_power
supply VGND primary_ground
input A
output Y -function "!A"
legal "!Q"
verilog {assign Y = ~A;}

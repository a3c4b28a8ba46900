# A settling level on an output that has a function

area 2.0
supply VPWR primary_power
supply VGND primary_ground
input EN
output Y -function "EN" -settles "EN"
verilog {assign Y = EN;}

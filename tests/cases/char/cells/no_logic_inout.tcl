# An inout in a cell that has logic

area 2.0
supply VPWR primary_power
supply VGND primary_ground
input EN
inout S
output Y -function "EN"
verilog {assign Y = EN;}

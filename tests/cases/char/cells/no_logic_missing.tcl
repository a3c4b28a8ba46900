# An output without a function in a cell that has logic

area 2.0
supply VPWR primary_power
supply VGND primary_ground
input EN
output Y -three_state "!EN"
verilog {assign Y = 1'bz;}

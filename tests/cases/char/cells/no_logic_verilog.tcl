# No logic, and yet a Verilog body

area 2.0
supply VPWR primary_power
supply VGND primary_ground
input EN
output Y -three_state "!EN"
logic none
verilog {assign Y = EN;}

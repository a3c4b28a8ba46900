# Two legal rules

area 1.0
supply VPWR primary_power
supply VGND primary_ground
input A
input B
output Y -function "!(A&B)"
legal "!A"
legal "!B"
verilog {assign Y = ~(A & B);}

# A leakage state outside the legal rule

area 1.0
supply VPWR primary_power
supply VGND primary_ground
input WL
input A
output Y -function "!A"
legal "!WL"
leakage "!WL&A" "WL&A"
verilog {assign Y = ~A;}

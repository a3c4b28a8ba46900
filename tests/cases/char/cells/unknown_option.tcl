# A misspelt option

area 1.0
supply VPWR primary_power
supply VGND primary_ground
input A
output Y -function "!A" -tristate "0"
verilog {assign Y = ~A;}

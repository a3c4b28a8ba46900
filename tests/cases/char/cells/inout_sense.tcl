# rm_group1 with the sense of its enable arc turned round

area 1.0
supply VPWR primary_power
supply VGND primary_ground
input WL
input IN1
inout B
inout D -same B
output Y -function "!IN1" -three_state "!B"
legal "!WL"
node A -complement B
arc B Y -type three_state_enable -sense negative_unate
verilog {assign Y = B ? ~IN1 : 1'bz;}

# An arc whose when holds the output off

area 1.0
supply VPWR primary_power
supply VGND primary_ground
input A
input EN
input ENB -complement EN
output Z -function "!A" -three_state "!EN"
arc A Z -type combinational -sense negative_unate -when "!EN"
verilog {assign Z = EN ? ~A : 1'bz;}

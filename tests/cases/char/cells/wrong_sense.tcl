# rm_trinv_1 with the sense of its A arc turned round

area 1.0
supply VPWR primary_power
supply VGND primary_ground
input A
input EN
input ENB -complement EN
output Z -function "!A" -three_state "!EN"
arc A Z -type combinational -sense positive_unate
verilog {assign Z = EN ? ~A : 1'bz;}

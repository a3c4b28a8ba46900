# rm_nor2_1 with its A arc declared positive unate

area 1.0
supply VPWR primary_power
supply VGND primary_ground
input A
input B
output Y -function "!(A|B)"
arc A Y -type combinational -sense positive_unate
verilog {assign Y = ~(A | B);}

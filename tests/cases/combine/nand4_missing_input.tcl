# rm_nand4_1 whose function names a D that is not described

area 1.0
supply VPWR primary_power
supply VGND primary_ground
input A
input B
input C
output Y -function "!(A&B&C&D)"
arc A Y -type combinational -sense negative_unate
verilog {assign Y = ~(A & B & C & D);}

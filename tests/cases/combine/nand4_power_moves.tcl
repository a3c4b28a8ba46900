# rm_nand4_1 with A's energy taken where B, C and D are high, so Y moves

area 1.0
supply VPWR primary_power
supply VGND primary_ground
input A
input B
input C
input D
output Y -function "!(A&B&C&D)"
arc A Y -type combinational -sense negative_unate
power A -when "B&C&D"
verilog {assign Y = ~(A & B & C & D);}

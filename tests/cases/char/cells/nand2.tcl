# Two-input NAND, for side states

area 1.0
supply VPWR primary_power
supply VGND primary_ground
input A
input B
output Y -function "!(A&B)"
arc A Y -type combinational -sense negative_unate
capacitance A
leakage "A&B" "!A&!B"
verilog {assign Y = ~(A & B);}

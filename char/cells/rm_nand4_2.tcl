# rm_nand4_2: Y = !(A&B&C&D)

area lef

supply VPWR primary_power
supply VGND primary_ground
supply VPB nwell
supply VNB pwell

input A
input B
input C
input D
output Y -function "!(A&B&C&D)"

foreach pin {A B C D} {
    arc $pin Y -type combinational -sense negative_unate
    capacitance $pin
}

leakage

# each input's own energy, in every state in which Y stays high
power A -when "!(B&C&D)"
power B -when "!(A&C&D)"
power C -when "!(A&B&D)"
power D -when "!(A&B&C)"

verilog {assign Y = ~(A & B & C & D);}

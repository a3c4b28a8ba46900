# rm_nor2_2: Y = !(A|B), two fingers a device

area lef

supply VPWR primary_power
supply VGND primary_ground
supply VPB nwell
supply VNB pwell

input A
input B
output Y -function "!(A|B)"

foreach pin {A B} {
    arc $pin Y -type combinational -sense negative_unate
    capacitance $pin
}

leakage

# each input's own energy while the other holds Y low
power A -when "B"
power B -when "A"

verilog {assign Y = ~(A | B);}

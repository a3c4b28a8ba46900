# rm_dice: STG DICE latch written while WL is 1; A and C hold the bit, B and D its complement

area lef

supply VPWR primary_power
supply VGND primary_ground
supply VPB nwell
supply VNB pwell

input WL
input BL1
input nBL1 -complement BL1
input BL2 -same BL1
input nBL2 -complement BL1
output A -function IQ
output B -function IQN
output C -function IQ
output D -function IQN

latch IQ IQN -enable WL -data BL1
pair BL1 nBL1
pair BL2 nBL2

# A to D are the storage nodes, so every load slows the write
grid -name storage -loads {0.0005 0.001 0.002 0.004 0.008}
constraint -slews {0.01 0.35}

# Output energy is the write's, on the WL arcs; the bit lines charge the nodes through the write devices
foreach output {A B C D} {
    arc WL $output -type rising_edge -sense non_unate
}
foreach output {A C} {
    arc BL1 $output -type combinational -sense positive_unate -energy no
}
foreach output {B D} {
    arc BL1 $output -type combinational -sense negative_unate -energy no
}

capacitance WL -when "BL1&A|!BL1&!A"
capacitance BL1 -when "!WL"

leakage "!WL&!BL1&nBL1&!BL2&nBL2&!A" "!WL&!BL1&nBL1&!BL2&nBL2&A" \
    "!WL&BL1&!nBL1&BL2&!nBL2&!A" "!WL&BL1&!nBL1&BL2&!nBL2&A"

# The four lines move together, and their energy is all under BL1
power WL -when "BL1&A|!BL1&!A"
power BL1 -when "!WL"

verilog {
    reg IQ;
    always_latch if (WL) IQ = BL1;
    assign A = IQ;
    assign B = ~IQ;
    assign C = IQ;
    assign D = ~IQ;
}

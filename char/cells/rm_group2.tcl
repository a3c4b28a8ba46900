# rm_group2: joint group 2 of the STG DICE, with C inside and the XNOR half on IN2

area lef

supply VPWR primary_power
supply VGND primary_ground

input WL
input BL2
input nBL2 -complement BL2
input IN2
inout B -same D
inout D
output Y -function "!IN2" -three_state "D"

# Alone, the group is judged with the write shut and B and D driven equal, as group 1 holds
# them in every steady state. Its inner node C then follows them.
legal "!WL"
node C -complement D

# D opens the p enable and, through C, the n enable
arc IN2 Y -type combinational -sense negative_unate -when "!B&!D"
arc D Y -type three_state_enable -sense negative_unate
arc D Y -type three_state_disable -sense positive_unate

# WL opens the write devices onto lines at the stored levels, so nothing is written
capacitance WL -when "BL2&!D|!BL2&D"
capacitance BL2 -when "!WL"
capacitance IN2 -when "!WL"

# B and D move together and C follows. With IN2 high the half turns on into a low Y.
capacitance D -when "!WL&IN2"
capacitance Y -when "!WL&D"

# Bit lines at either level, both stored values and both keys
set states {}
foreach stored {B&D !B&!D} {
    foreach key {IN2 !IN2} {
        foreach lines {BL2&!nBL2 !BL2&nBL2} {
            lappend states "!WL&$lines&$key&$stored"
        }
    }
}
leakage {*}$states

power IN2 -when "B&D"
power BL2 -when "!WL"

verilog {assign Y = D ? 1'bz : ~IN2;}

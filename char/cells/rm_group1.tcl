# rm_group1: joint group 1 of the STG DICE, with A inside and the XNOR half on IN1

area lef

supply VPWR primary_power
supply VGND primary_ground

input WL
input BL1
input nBL1 -complement BL1
input IN1
inout B
inout D -same B
output Y -function "!IN1" -three_state "!B"

# Alone, the group is judged with the write shut and B and D driven equal, as group 2 holds
# them in every steady state. Its inner node A then follows them.
legal "!WL"
node A -complement B

# B opens the n enable and, through A, the p enable
arc IN1 Y -type combinational -sense negative_unate -when "B&D"
arc B Y -type three_state_enable -sense positive_unate
arc B Y -type three_state_disable -sense negative_unate

# WL opens the write devices onto lines at the stored levels, so nothing is written
capacitance WL -when "BL1&!B|!BL1&B"
capacitance BL1 -when "!WL"
capacitance IN1 -when "!WL"

# B and D move together and A follows. With IN1 high the half turns on into a low Y.
capacitance B -when "!WL&IN1"
capacitance Y -when "!WL&!B"

# Bit lines at either level, both stored values and both keys
set states {}
foreach stored {B&D !B&!D} {
    foreach key {IN1 !IN1} {
        foreach lines {BL1&!nBL1 !BL1&nBL1} {
            lappend states "!WL&$lines&$key&$stored"
        }
    }
}
leakage {*}$states

power IN1 -when "!B&!D"
power BL1 -when "!WL"

verilog {assign Y = B ? ~IN1 : 1'bz;}

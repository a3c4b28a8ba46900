# rm_group2: joint group 2 of the STG DICE, with C inside and the XNOR half on IN2

area lef

supply VPWR primary_power
supply VGND primary_ground

input WL
input BL2
input nBL2 -complement BL2
input IN2
inout B
inout D -same B
output Y -three_state "D" -settles "!IN2"

# Half a latch, so the decks drive B and D as group 1 would and hold C to them
logic none
node C -complement B

# WL opens the write devices onto lines at the stored levels, so nothing is written
capacitance WL -when "BL2&!B|!BL2&B"
capacitance BL2 -when "!WL"
capacitance IN2 -when "!WL"

# B and D move together and C follows. With IN2 high the half turns on into a low Y.
capacitance B -when "!WL&IN2"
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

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
output Y -three_state "!B" -settles "!IN1"

# Half a latch, so the decks drive B and D as group 2 would and hold A to them
logic none
node A -complement B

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

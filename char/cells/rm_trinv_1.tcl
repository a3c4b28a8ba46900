# rm_trinv_1: Z = !A, high impedance while EN is 0; ENB is always !EN

area lef

supply VPWR primary_power
supply VGND primary_ground
supply VPB nwell
supply VNB pwell

input A
input EN
input ENB -complement EN
output Z -function "!A" -three_state "!EN"

arc A Z -type combinational -sense negative_unate -when "EN&!ENB"
arc EN Z -type three_state_enable -sense positive_unate
arc EN Z -type three_state_disable -sense negative_unate

# ENB moves with EN, and each takes the charge of its own source
capacitance A -when "EN&!ENB"
capacitance EN
capacitance Z -when "!EN&ENB"

leakage
power A -when "!EN&ENB"

verilog {assign Z = EN ? ~A : 1'bz;}

# A half cell with no logic of its own: a keeper on S and SB with a three-state output

area 2.0
supply VPWR primary_power
supply VGND primary_ground
input EN
inout S
inout SB -complement S
output Y -three_state "!S" -settles "!EN"
logic none
node N -complement S
capacitance EN
capacitance S -when "EN"
capacitance Y -when "!S"
leakage "EN&S&!SB" "!EN&!S&SB"

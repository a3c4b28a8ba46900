# Cut off inside a brace

area 2.0
supply VPWR primary_power
supply VGND primary_ground
input EN
output Y -three_state "!EN"
logic none
capacitance EN -when {EN

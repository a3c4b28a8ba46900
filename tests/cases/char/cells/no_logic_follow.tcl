# An inout that follows an input

area 2.0
supply VPWR primary_power
supply VGND primary_ground
input EN
inout S -complement EN
output Y -three_state "!S"
logic none

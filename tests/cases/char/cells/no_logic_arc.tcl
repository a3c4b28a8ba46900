# No logic, and yet an arc

area 2.0
supply VPWR primary_power
supply VGND primary_ground
input EN
output Y -three_state "!EN"
logic none
arc EN Y -type three_state_enable -sense positive_unate

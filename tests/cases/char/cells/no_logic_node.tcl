# An inner node that follows no pin

area 2.0
supply VPWR primary_power
supply VGND primary_ground
input EN
inout S
output Y -three_state "!S"
logic none
node N -same Q

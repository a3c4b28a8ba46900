# No logic, and yet a function

area 2.0
supply VPWR primary_power
supply VGND primary_ground
input EN
output Y -function "EN"
logic none

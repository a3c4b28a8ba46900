# No logic and no level for a driven output

area 2.0
supply VPWR primary_power
supply VGND primary_ground
input EN
output Y
logic none
capacitance EN
leakage "EN" "!EN"

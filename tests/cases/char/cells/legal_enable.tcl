# A three-state inverter whose A may be high only while it is enabled

area 1.0
supply VPWR primary_power
supply VGND primary_ground
input A
input EN
output Z -function "!A" -three_state "!EN"
legal "EN|!A"
arc A Z -type combinational -sense negative_unate
arc EN Z -type three_state_enable -sense positive_unate
capacitance EN
leakage
verilog {assign Z = EN ? ~A : 1'bz;}

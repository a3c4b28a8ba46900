# A latch whose pairs leave out BL2 and nBL2

area 1.0
supply VPWR primary_power
supply VGND primary_ground
input WL
input BL1
input nBL1 -complement BL1
input BL2 -same BL1
input nBL2 -complement BL1
output A -function IQ
latch IQ IQN -enable WL -data BL1
pair BL1 nBL1
constraint -slews {0.04}
arc WL A -type rising_edge -sense non_unate
verilog {assign A = 1'bx;}

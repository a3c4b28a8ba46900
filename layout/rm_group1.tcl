# rm_group1: joint group 1, PA NA PB ND WA WD and the XNOR half on IN1

source [file join [file dirname [info script]] joint_group.tcl]

group::draw rm_group1 {own A shared B landing D bl BL1 nbl nBL1 key IN1 own_enable p}

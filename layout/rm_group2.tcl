# rm_group2: joint group 2, PC NC PD NB WC WB and the XNOR half on IN2

source [file join [file dirname [info script]] joint_group.tcl]

group::draw rm_group2 {own C shared D landing B bl BL2 nbl nBL2 key IN2 own_enable n}

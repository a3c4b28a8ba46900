* Gate charge of one nfet_01v8 and one pfet_01v8_hvt at the sizes of rm_group1's IN1 devices, tt
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include @COMBINED@/continuous/parameters_fet_tt.spice
.include @COMBINED@/continuous/parameters_res_nom.spice
.include @COMBINED@/continuous/parameters_cap_nom.spice
.include @COMBINED@/continuous/models_global.spice
.include @COMBINED@/continuous/models_fet.spice
.include @COMBINED@/corners/tt.spice
.include @COMBINED@/corners/tt/specialized_cells.spice
.temp 25

* Source, drain and body at the rail that the device's source sits on in the cell
xn nd ng 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
vnd nd 0 0
vng ng 0 pwl(0 0 100p 0 183.333p 1.8)
xp pd pg vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.75 l=0.15
vdd vdd 0 1.8
vpd pd 0 1.8
vpg pg 0 pwl(0 0 100p 0 183.333p 1.8)

.option method=gear reltol=1e-4
.tran 0.1p 600p 0 0.5p
.meas tran nfet integ i(vng) from=0 to=600p
.meas tran pfet integ i(vpg) from=0 to=600p
.end

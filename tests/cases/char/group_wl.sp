* rm_group1, charge of WL rising in 50 ps with the lines at the stored levels, tt, written by hand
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
.include @CELL@

* BL1 low and B high, so A is low and the write devices open onto the levels they hold
xdut wl 0 nbl1 0 0 vdd b b y rm_group1
vdd vdd 0 1.8
vnbl1 nbl1 0 1.8
vb b 0 1.8
cload y 0 0.5f

* 50 ps from 20% to 80% is 83.333 ps from rail to rail
vwl wl 0 pwl(0 0 100p 0 183.333p 1.8)

.option method=gear reltol=1e-4
.tran 0.1p 2n 0 0.5p
.meas tran charge integ i(vwl) from=0 to=2n
.meas tran node find v(xdut.a) at=2n
.end

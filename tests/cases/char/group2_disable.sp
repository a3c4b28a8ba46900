* rm_group2, D to Y disable at 40 ps and 6 fF, tt, written by hand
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

* IN2 high drives Y low; B and D rise together, and 100 kohm pulls Y to the rail it leaves for
xdut 0 0 nbl2 in2 0 vdd b d y rm_group2
vdd vdd 0 1.8
vnbl2 nbl2 0 1.8
vin2 in2 0 1.8
cload y 0 6f
rpull y vdd 100k

* 40 ps from 20% to 80% is 66.667 ps from rail to rail, centred on 1 ns
vb b 0 pwl(0 0 966.667p 0 1033.333p 1.8)
vd d 0 pwl(0 0 966.667p 0 1033.333p 1.8)

.option method=gear reltol=1e-4
.tran 0.1p 3n 0 0.5p

* Y stands at 0.08 V against the pull, so a tenth of vdd higher is 0.26 V
.meas tran origin find v(y) at=0.9n
.meas tran disable trig v(d) val=0.9 rise=1 targ v(y) val=0.26 rise=1
.end

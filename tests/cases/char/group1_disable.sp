* rm_group1, B to Y disable at 40 ps and 6 fF, tt, written by hand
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

* IN1 low drives Y high; B and D fall together, and 100 kohm pulls Y to the rail it leaves for
xdut 0 0 nbl1 0 0 vdd b d y rm_group1
vdd vdd 0 1.8
vnbl1 nbl1 0 1.8
cload y 0 6f
rpull y 0 100k

* 40 ps from 20% to 80% is 66.667 ps from rail to rail, centred on 1 ns
vb b 0 pwl(0 1.8 966.667p 1.8 1033.333p 0)
vd d 0 pwl(0 1.8 966.667p 1.8 1033.333p 0)

.option method=gear reltol=1e-4
.tran 0.1p 3n 0 0.5p

* Y stands at 1.65 V against the pull, so a tenth of vdd lower is 1.47 V
.meas tran origin find v(y) at=0.9n
.meas tran disable trig v(b) val=0.9 fall=1 targ v(y) val=1.47 fall=1
.end

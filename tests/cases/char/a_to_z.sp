* rm_trinv_1, A to Z at 40 ps and 6 fF, tt, written by hand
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

xdut a en enb 0 0 vdd vdd z rm_trinv_1
vdd vdd 0 1.8
ven en 0 1.8
venb enb 0 0
cload z 0 6f

* 40 ps from 20% to 80% is 66.667 ps from rail to rail, centred on 0.5 ns and 2.5 ns
va a 0 pwl(0 0 466.667p 0 533.333p 1.8 2466.667p 1.8 2533.333p 0)

.option method=gear reltol=1e-4
.tran 0.1p 4n 0 0.5p
.meas tran fall trig v(a) val=0.9 rise=1 targ v(z) val=0.9 fall=1
.meas tran rise trig v(a) val=0.9 fall=1 targ v(z) val=0.9 rise=1
.meas tran fallslew trig v(z) val=1.44 fall=1 targ v(z) val=0.36 fall=1
.meas tran riseslew trig v(z) val=0.36 rise=1 targ v(z) val=1.44 rise=1
.end

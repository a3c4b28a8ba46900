* rm_dice, bit lines late against the fall of WL, tt, written by hand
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

* Every edge is 40 ps from 20% to 80%, so 66.667 ps from rail to rail. WL is high
* at the start with every line at 0, which stores 0; the shared BL2 and nBL2 take
* the 1 at 200 ps; WL rises at 400 ps and its fall crosses 50% at 400 ps + width + ramp/2.
* On BL2 and nBL2 each copy takes either the shared pair 2, which leaves pair 1 late
* alone, or its own pair 1, which makes all four lines late.
.param ramp=66.667p width=@WIDTH@ early=@EARLY@ short=@SHORT@
.param fall={400p + width + ramp/2}

vdd vdd 0 1.8
vwl wl 0 pwl(0 1.8 50p 1.8 {50p + ramp} 0 400p 0 {400p + ramp} 1.8 {400p + width} 1.8 {400p + width + ramp} 0)
vbl2 bl2 0 pwl(0 0 200p 0 {200p + ramp} 1.8)
vnbl2 nbl2 0 pwl(0 1.8 200p 1.8 {200p + ramp} 0)

* Pair 1 of the first copy crosses 50% at "early" before the fall, of the second at "short"
vbl1a bl1a 0 pwl(0 0 {fall - early - ramp/2} 0 {fall - early + ramp/2} 1.8)
vnbl1a nbl1a 0 pwl(0 1.8 {fall - early - ramp/2} 1.8 {fall - early + ramp/2} 0)
vbl1b bl1b 0 pwl(0 0 {fall - short - ramp/2} 0 {fall - short + ramp/2} 1.8)
vnbl1b nbl1b 0 pwl(0 1.8 {fall - short - ramp/2} 1.8 {fall - short + ramp/2} 0)

xearly wl bl1a nbl1a @PAIR2EARLY@ 0 0 vdd vdd aa ba ca da rm_dice
xshort wl bl1b nbl1b @PAIR2SHORT@ 0 0 vdd vdd ab bb cb db rm_dice
caa aa 0 8f
cba ba 0 8f
cca ca 0 8f
cda da 0 8f
cab ab 0 8f
cbb bb 0 8f
ccb cb 0 8f
cdb db 0 8f

.option method=gear reltol=1e-4
.tran 0.5p 4n 0 2p
.meas tran early_a find v(aa) at=4n
.meas tran early_b find v(ba) at=4n
.meas tran early_c find v(ca) at=4n
.meas tran early_d find v(da) at=4n
.meas tran short_a find v(ab) at=4n
.meas tran short_b find v(bb) at=4n
.meas tran short_c find v(cb) at=4n
.meas tran short_d find v(db) at=4n
.end

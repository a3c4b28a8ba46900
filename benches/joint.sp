* joint bench: write and match of one rm_group1 with one rm_group2, beside the kit's xnor2_1 stage

* met2 runs of 9.2 x 0.14 um between neighbours 0.20 um away on both sides, from
* the nominal extraction style of sky130A.tech: area 9.2 * 0.14 * 17.5 = 23 aF,
* ends 2 * 0.14 * 37.76 = 11 aF, sidewall 2 * 9.2 * 50 / (0.20 + 0.30) = 1840 aF.
* The fringe of the long edges ends on the neighbours, so about 1.9 fF in all. The
* neighbours are taken as quiet, so the sidewall part goes to ground.
.param crun=1.9f

* comparison element, its match-node load (an input of the word's NAND4) and the B and D runs
xg1 wl bl1 nbl1 in1 0 vpwr b d y rm_group1
xg2 wl bl2 nbl2 in2 0 vpwr b d y rm_group2
xn y vload vload vload 0 0 vload vload ny rm_nand4_2
cy y 0 {crun}
cb b 0 {crun}
cd d 0 {crun}
vpwr vpwr 0 {vdd}

* reference stage: the stored bit is BL1, quiet at the written value while keys move.
* The key drives B, the faster of the two inputs.
xr bl1 key 0 0 vref vref yref sky130_fd_sc_hd__xnor2_1
xrn yref vload vload vload 0 0 vload vload nyref sky130_fd_sc_hd__nand4_1
cyref yref 0 {crun}
vref vref 0 {vdd}
ekey keyd 0 in1 0 1
vkey key keyd 0

* supply of both loads
vload vload 0 {vdd}

* Every edge is a 0.2 ns straight ramp, 0.12 ns from 20% to 80% (a slew of the
* characteriser's grid). Writes sit in 6 ns slots: the early pairs move at +0.5 ns,
* WL is high from +1.5 to +3.7 ns (2 ns between its 50% points), a late pair moves
* at +2.5 ns, 1 ns after WL rises, and the nodes are read at +3.4 ns, with WL still
* high, and at +5.7 ns, 2 ns after WL is low. Keys move at +0.1 ns in 3 ns slots and Y is read at +2.9 ns.
*
*   0 ns   write 0, both pairs early (from power-up)
*   6 ns   1 over 0, early          12 ns  0 over 1, early
*  18 ns   1 over 0, BL2 late       24 ns  0 over 1, BL2 late
*  30 ns   1 over 0, BL1 late
*  36 ns   stored 1: IN1 IN2 = 00 01 11 10, then key edges to 01 (48 ns) and 10 (51 ns)
*  54 ns   0 over 1, BL1 late
*  60 ns   stored 0: key edges to 01 (60 ns) and 10 (63 ns), then 10 11 01 00

* write lines
vwl wl 0 pwl(0 0 1.5n 0 1.7n {vdd} 3.5n {vdd} 3.7n 0
+ 7.5n 0 7.7n {vdd} 9.5n {vdd} 9.7n 0 13.5n 0 13.7n {vdd} 15.5n {vdd} 15.7n 0
+ 19.5n 0 19.7n {vdd} 21.5n {vdd} 21.7n 0 25.5n 0 25.7n {vdd} 27.5n {vdd} 27.7n 0
+ 31.5n 0 31.7n {vdd} 33.5n {vdd} 33.7n 0 55.5n 0 55.7n {vdd} 57.5n {vdd} 57.7n 0)
vbl1 bl1 0 pwl(0 0 6.5n 0 6.7n {vdd} 12.5n {vdd} 12.7n 0 18.5n 0 18.7n {vdd}
+ 24.5n {vdd} 24.7n 0 32.5n 0 32.7n {vdd} 56.5n {vdd} 56.7n 0)
vnbl1 nbl1 0 pwl(0 {vdd} 6.5n {vdd} 6.7n 0 12.5n 0 12.7n {vdd} 18.5n {vdd} 18.7n 0
+ 24.5n 0 24.7n {vdd} 32.5n {vdd} 32.7n 0 56.5n 0 56.7n {vdd})
vbl2 bl2 0 pwl(0 0 6.5n 0 6.7n {vdd} 12.5n {vdd} 12.7n 0 20.5n 0 20.7n {vdd}
+ 26.5n {vdd} 26.7n 0 30.5n 0 30.7n {vdd} 54.5n {vdd} 54.7n 0)
vnbl2 nbl2 0 pwl(0 {vdd} 6.5n {vdd} 6.7n 0 12.5n 0 12.7n {vdd} 20.5n {vdd} 20.7n 0
+ 26.5n 0 26.7n {vdd} 30.5n {vdd} 30.7n 0 54.5n 0 54.7n {vdd})

* keys
vin1 in1 0 pwl(0 0 42.1n 0 42.3n {vdd} 48.1n {vdd} 48.3n 0 51.1n 0 51.3n {vdd}
+ 60.1n {vdd} 60.3n 0 63.1n 0 63.3n {vdd} 72.1n {vdd} 72.3n 0)
vin2 in2 0 pwl(0 0 39.1n 0 39.3n {vdd} 45.1n {vdd} 45.3n 0 48.1n 0 48.3n {vdd}
+ 51.1n {vdd} 51.3n 0 60.1n 0 60.3n {vdd} 63.1n {vdd} 63.3n 0 69.1n 0 69.3n {vdd}
+ 75.1n {vdd} 75.3n 0)

* the characteriser's integration, so both judge edges alike
.option klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15

.control
tran 5p 78n 0 20p
let half = v(vpwr)[0] / 2
let window_s = 3n
meas tran supply_v find v(vpwr) at=1n
print window_s

* storage nodes after each write
meas tran init_a find v(xg1.a) at=5.7n
meas tran init_b find v(b) at=5.7n
meas tran init_c find v(xg2.c) at=5.7n
meas tran init_d find v(d) at=5.7n
meas tran w1_early_a find v(xg1.a) at=11.7n
meas tran w1_early_b find v(b) at=11.7n
meas tran w1_early_c find v(xg2.c) at=11.7n
meas tran w1_early_d find v(d) at=11.7n
meas tran w0_early_a find v(xg1.a) at=17.7n
meas tran w0_early_b find v(b) at=17.7n
meas tran w0_early_c find v(xg2.c) at=17.7n
meas tran w0_early_d find v(d) at=17.7n
meas tran w1_late2_a find v(xg1.a) at=23.7n
meas tran w1_late2_b find v(b) at=23.7n
meas tran w1_late2_c find v(xg2.c) at=23.7n
meas tran w1_late2_d find v(d) at=23.7n
meas tran w0_late2_a find v(xg1.a) at=29.7n
meas tran w0_late2_b find v(b) at=29.7n
meas tran w0_late2_c find v(xg2.c) at=29.7n
meas tran w0_late2_d find v(d) at=29.7n
meas tran w1_late1_a find v(xg1.a) at=35.7n
meas tran w1_late1_b find v(b) at=35.7n
meas tran w1_late1_c find v(xg2.c) at=35.7n
meas tran w1_late1_d find v(d) at=35.7n
meas tran w0_late1_a find v(xg1.a) at=59.7n
meas tran w0_late1_b find v(b) at=59.7n
meas tran w0_late1_c find v(xg2.c) at=59.7n
meas tran w0_late1_d find v(d) at=59.7n

* storage nodes while WL is still high, 0.9 ns after a late pair moved, so that a
* write device on the wrong line shows before the latch restores the node
meas tran w1_early_during_a find v(xg1.a) at=9.4n
meas tran w1_early_during_b find v(b) at=9.4n
meas tran w1_early_during_c find v(xg2.c) at=9.4n
meas tran w1_early_during_d find v(d) at=9.4n
meas tran w0_early_during_a find v(xg1.a) at=15.4n
meas tran w0_early_during_b find v(b) at=15.4n
meas tran w0_early_during_c find v(xg2.c) at=15.4n
meas tran w0_early_during_d find v(d) at=15.4n
meas tran w1_late2_during_a find v(xg1.a) at=21.4n
meas tran w1_late2_during_b find v(b) at=21.4n
meas tran w1_late2_during_c find v(xg2.c) at=21.4n
meas tran w1_late2_during_d find v(d) at=21.4n
meas tran w0_late2_during_a find v(xg1.a) at=27.4n
meas tran w0_late2_during_b find v(b) at=27.4n
meas tran w0_late2_during_c find v(xg2.c) at=27.4n
meas tran w0_late2_during_d find v(d) at=27.4n
meas tran w1_late1_during_a find v(xg1.a) at=33.4n
meas tran w1_late1_during_b find v(b) at=33.4n
meas tran w1_late1_during_c find v(xg2.c) at=33.4n
meas tran w1_late1_during_d find v(d) at=33.4n
meas tran w0_late1_during_a find v(xg1.a) at=57.4n
meas tran w0_late1_during_b find v(b) at=57.4n
meas tran w0_late1_during_c find v(xg2.c) at=57.4n
meas tran w0_late1_during_d find v(d) at=57.4n

* match node for each key code IN1 IN2
meas tran y_q1_k00 find v(y) at=38.9n
meas tran y_q1_k01 find v(y) at=41.9n
meas tran y_q1_k11 find v(y) at=44.9n
meas tran y_q1_k10 find v(y) at=47.9n
meas tran y_q0_k10 find v(y) at=68.9n
meas tran y_q0_k11 find v(y) at=71.9n
meas tran y_q0_k01 find v(y) at=74.9n
meas tran y_q0_k00 find v(y) at=77.9n

* key-to-Y delays from the key that acts; the reference's key follows IN1
meas tran ours_q1_fall_s trig v(in2) val=$&half rise=1 td=48n targ v(y) val=$&half fall=1 td=48n
meas tran ours_q1_rise_s trig v(in2) val=$&half fall=1 td=51n targ v(y) val=$&half rise=1 td=51n
meas tran ours_q0_rise_s trig v(in1) val=$&half fall=1 td=60n targ v(y) val=$&half rise=1 td=60n
meas tran ours_q0_fall_s trig v(in1) val=$&half rise=1 td=63n targ v(y) val=$&half fall=1 td=63n
meas tran ref_q1_fall_s trig v(key) val=$&half fall=1 td=48n targ v(yref) val=$&half fall=1 td=48n
meas tran ref_q1_rise_s trig v(key) val=$&half rise=1 td=51n targ v(yref) val=$&half rise=1 td=51n
meas tran ref_q0_rise_s trig v(key) val=$&half fall=1 td=60n targ v(yref) val=$&half rise=1 td=60n
meas tran ref_q0_fall_s trig v(key) val=$&half rise=1 td=63n targ v(yref) val=$&half fall=1 td=63n

* charge of each source over the 3 ns window of each key edge, and supply current before it
meas tran ours_q1_fall_c_vpwr integ i(vpwr) from=48n to=51n
meas tran ours_q1_fall_c_in1 integ i(vin1) from=48n to=51n
meas tran ours_q1_fall_c_in2 integ i(vin2) from=48n to=51n
meas tran ours_q1_fall_a_vpwr find i(vpwr) at=48n
meas tran ref_q1_fall_c_vref integ i(vref) from=48n to=51n
meas tran ref_q1_fall_c_key integ i(vkey) from=48n to=51n
meas tran ref_q1_fall_a_vref find i(vref) at=48n

meas tran ours_q1_rise_c_vpwr integ i(vpwr) from=51n to=54n
meas tran ours_q1_rise_c_in1 integ i(vin1) from=51n to=54n
meas tran ours_q1_rise_c_in2 integ i(vin2) from=51n to=54n
meas tran ours_q1_rise_a_vpwr find i(vpwr) at=51n
meas tran ref_q1_rise_c_vref integ i(vref) from=51n to=54n
meas tran ref_q1_rise_c_key integ i(vkey) from=51n to=54n
meas tran ref_q1_rise_a_vref find i(vref) at=51n

meas tran ours_q0_rise_c_vpwr integ i(vpwr) from=60n to=63n
meas tran ours_q0_rise_c_in1 integ i(vin1) from=60n to=63n
meas tran ours_q0_rise_c_in2 integ i(vin2) from=60n to=63n
meas tran ours_q0_rise_a_vpwr find i(vpwr) at=60n
meas tran ref_q0_rise_c_vref integ i(vref) from=60n to=63n
meas tran ref_q0_rise_c_key integ i(vkey) from=60n to=63n
meas tran ref_q0_rise_a_vref find i(vref) at=60n

meas tran ours_q0_fall_c_vpwr integ i(vpwr) from=63n to=66n
meas tran ours_q0_fall_c_in1 integ i(vin1) from=63n to=66n
meas tran ours_q0_fall_c_in2 integ i(vin2) from=63n to=66n
meas tran ours_q0_fall_a_vpwr find i(vpwr) at=63n
meas tran ref_q0_fall_c_vref integ i(vref) from=63n to=66n
meas tran ref_q0_fall_c_key integ i(vkey) from=63n to=66n
meas tran ref_q0_fall_a_vref find i(vref) at=63n
.endc
.end

* leakage of the rm_trinv_1 pair against the kit XNOR it replaces

* rm_trinv_1 in its four legal states: A EN
vt00 pt00 0 {vdd}
xt00 0 0 vhi 0 0 pt00 pt00 zt00 rm_trinv_1
vt01 pt01 0 {vdd}
xt01 0 vhi 0 0 0 pt01 pt01 zt01 rm_trinv_1
vt10 pt10 0 {vdd}
xt10 vhi 0 vhi 0 0 pt10 pt10 zt10 rm_trinv_1
vt11 pt11 0 {vdd}
xt11 vhi vhi 0 0 0 pt11 pt11 zt11 rm_trinv_1

* sky130_fd_sc_hd__xnor2_1 in its four states: A B
vx00 px00 0 {vdd}
xx00 0 0 0 0 px00 px00 yx00 sky130_fd_sc_hd__xnor2_1
vx01 px01 0 {vdd}
xx01 0 vhi 0 0 px01 px01 yx01 sky130_fd_sc_hd__xnor2_1
vx10 px10 0 {vdd}
xx10 vhi 0 0 0 px10 px10 yx10 sky130_fd_sc_hd__xnor2_1
vx11 px11 0 {vdd}
xx11 vhi vhi 0 0 px11 px11 yx11 sky130_fd_sc_hd__xnor2_1

vhigh vhi 0 {vdd}

.control
op
option gmin=1e-15
op
let trinv = -(i(vt00) + i(vt01) + i(vt10) + i(vt11)) * v(pt00) / 4
let xnor = -(i(vx00) + i(vx01) + i(vx10) + i(vx11)) * v(px00) / 4
let trinv_pw = trinv * 1e12
let xnor_pw = xnor * 1e12
let trinv_ratio = 2 * trinv / xnor
print trinv_pw xnor_pw trinv_ratio
print i(vt00) i(vt01) i(vt10) i(vt11) i(vx00) i(vx01) i(vx10) i(vx11) v(zt00) v(zt10)
.endc
.end

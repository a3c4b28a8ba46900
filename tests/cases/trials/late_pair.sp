* rm_dice write of 1 over 0101 with the group 2 pair late by LATE
.include "NETLIST"
.param late=0
vdd vdd 0 1.8
vwl wl 0 pwl(0 0 1n 0 1.02n 1.8 1.3n 1.8 1.32n 0)
vb1 bl1 0 pwl(0 0 0.9n 0 0.92n 1.8)
vn1 nbl1 0 pwl(0 1.8 0.9n 1.8 0.92n 0)
vb2 bl2 0 pwl(0 0 '0.9n+late' 0 '0.92n+late' 1.8)
vn2 nbl2 0 pwl(0 1.8 '0.9n+late' 1.8 '0.92n+late' 0)
x1 wl bl1 nbl1 bl2 nbl2 0 0 vdd vdd a b c d rm_dice
ca a 0 2f
cb b 0 2f
cc c 0 2f
cd d 0 2f
.ic v(a)=0 v(b)=1.8 v(c)=0 v(d)=1.8
.control
set num_threads=1
foreach late 0 0.42n
alterparam late=$late
reset
tran 2p 3n uic
meas tran stored find v(a) at=2.9n
echo "late $late a $&stored"
end
.endc
.end

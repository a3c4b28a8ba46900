* rm_dice write of 1 over 0101 by a WL pulse of WIDTH with LOAD on every node
.include "NETLIST"
.param width=300p load=2f
vdd vdd 0 1.8
vwl wl 0 pwl(0 0 1n 0 1.02n 1.8 '1.02n+width' 1.8 '1.04n+width' 0)
vb1 bl1 0 1.8
vn1 nbl1 0 0
vb2 bl2 0 1.8
vn2 nbl2 0 0
x1 wl bl1 nbl1 bl2 nbl2 0 0 vdd vdd a b c d rm_dice
ca a 0 {load}
cb b 0 {load}
cc c 0 {load}
cd d 0 {load}
.ic v(a)=0 v(b)=1.8 v(c)=0 v(d)=1.8
.control
set num_threads=1
foreach load 2f 30f
alterparam load=$load
foreach width 60p 600p
alterparam width=$width
reset
tran 2p 3n uic
meas tran stored find v(a) at=2.9n
echo "load $load width $width a $&stored"
end
end
.endc
.end

* path hand deck: bit 0 of the first word stores 1, IN1 rises and IN2 falls, MATCH rises on both sides at tt
xg1 0 vhi 0 in1 0 vpwr b d y rm_group1
xg2 0 vhi 0 in2 0 vpwr b d y rm_group2
cy y 0 2f
cb b 0 2f
cd d 0 2f
xn y vhi vhi vhi 0 0 vpwr vpwr m0 NAND4
cm0 m0 0 2f
xo m0 0 0 0 vpwr vpwr match NOR2
cmatch match 0 5f

xx vhi in1 0 0 vref vref ry sky130_fd_sc_hd__xnor2_1
cry ry 0 2f
xrn ry vhi vhi vhi 0 0 vref vref rm0 sky130_fd_sc_hd__nand4_1
crm0 rm0 0 2f
xro rm0 0 0 0 vref vref rmatch sky130_fd_sc_hd__nor2_1
crmatch rmatch 0 5f

vpwr vpwr 0 1.8
vref vref 0 1.8
vhi vhi 0 1.8
vin1 in1 0 pwl(0 0 1n 0 1.2n 1.8)
vin2 in2 0 pwl(0 1.8 1n 1.8 1.2n 0)
.ic v(xg1.a)=1.8 v(b)=0 v(xg2.c)=1.8 v(d)=0

.control
tran 1p 3n
meas tran ours trig v(in1) val=0.9 rise=1 targ v(match) val=0.9 rise=1
meas tran ref trig v(in1) val=0.9 rise=1 targ v(rmatch) val=0.9 rise=1
.endc
.end

* stored 0, IN1 falling and IN2 rising, Y rising: one key-to-Y delay and the energy of that key edge at tt
xg1 0 0 vhi in1 0 vpwr b d y rm_group1
xg2 0 0 vhi in2 0 vpwr b d y rm_group2
xn y vhi vhi vhi 0 0 vhi vhi ny rm_nand4_2
cy y 0 1.9f
cb b 0 1.9f
cd d 0 1.9f
vhi vhi 0 1.8
vpwr vpwr 0 1.8
vin1 in1 0 pwl(0 1.8 1n 1.8 1.2n 0)
vin2 in2 0 pwl(0 0 1n 0 1.2n 1.8)
.ic v(xg1.a)=0 v(b)=1.8 v(xg2.c)=0 v(d)=1.8
.control
tran 1p 4n
meas tran delay trig v(in1) val=0.9 fall=1 targ v(y) val=0.9 rise=1
* supply charge, the charge that IN2 delivers as it rises, and the standing current before the edge
meas tran supply_c integ i(vpwr) from=0.9n to=3.9n
meas tran key_c integ i(vin2) from=0.9n to=3.9n
meas tran standing find i(vpwr) at=0.9n
let energy = 1.8 * (-supply_c - key_c + standing * 3n)
print energy
.endc
.end

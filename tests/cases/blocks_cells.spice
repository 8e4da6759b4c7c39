* cells for the port-name tests
.subckt cpump vdd vss en up upb dn dnb icp[4] icp[3] icp[2] icp[1] icp[0]
+ ib vctrl vc1 preset
m1 vdd vss vdd vdd pmod
.ends cpump
.SUBCKT lpf vctrl vc1 vss
r1 vctrl vc1 4k
.ends lpf

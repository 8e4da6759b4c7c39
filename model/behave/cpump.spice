* =============================================================================
* cpump.spice -- behavioural charge pump with preset
* =============================================================================

.subckt cpump vdd vss en up upb dn dnb icp4 icp3 icp2 icp1 icp0 ib vctrl vc1 preset
+ plevel1 plevel0
rib ib vss 60k

* pump current, 2.5 uA a code step
bcode code vss v = (v(icp4,vss) > 0.9 ? 16 : 0) + (v(icp3,vss) > 0.9 ? 8 : 0)
+ + (v(icp2,vss) > 0.9 ? 4 : 0) + (v(icp1,vss) > 0.9 ? 2 : 0) + (v(icp0,vss) > 0.9 ? 1 : 0)
bpump vss vctrl i = 2.5u * v(code,vss) * (v(en,vss) > 0.9 ? 1 : 0)
+ * (v(up,vss) - v(dn,vss)) / v(vdd,vss)

* preset level: 00 and 11 half the supply, 01 a third, 10 two thirds
blevel level vss v = v(vdd,vss) * ((v(plevel1,vss) > 0.9) == (v(plevel0,vss) > 0.9) ? 0.5
+ : (v(plevel0,vss) > 0.9 ? 1/3 : 2/3))

* preset through 250 ohm on each node
bpre1 vctrl vss i = (v(preset,vss) > 0.9 ? 1 : 0) * (v(vctrl,vss) - v(level,vss)) / 250
bpre2 vc1   vss i = (v(preset,vss) > 0.9 ? 1 : 0) * (v(vc1,vss) - v(level,vss)) / 250
.ends cpump

* =============================================================================
* cpump.spice -- behavioural charge pump with preset
* =============================================================================

.subckt cpump vdd vss en up upb dn dnb icp4 icp3 icp2 icp1 icp0 ib vctrl vc1 preset
rib ib vss 60k

* pump current, 2.5 uA a code step
bcode code vss v = (v(icp4,vss) > 0.9 ? 16 : 0) + (v(icp3,vss) > 0.9 ? 8 : 0)
+ + (v(icp2,vss) > 0.9 ? 4 : 0) + (v(icp1,vss) > 0.9 ? 2 : 0) + (v(icp0,vss) > 0.9 ? 1 : 0)
bpump vss vctrl i = 2.5u * v(code,vss) * (v(en,vss) > 0.9 ? 1 : 0)
+ * (v(up,vss) - v(dn,vss)) / v(vdd,vss)

* preset to half the supply through 1 kOhm
bpre1 vctrl vss i = (v(preset,vss) > 0.9 ? 1 : 0) * (v(vctrl,vss) - v(vdd,vss) / 2) / 1k
bpre2 vc1   vss i = (v(preset,vss) > 0.9 ? 1 : 0) * (v(vc1,vss) - v(vdd,vss) / 2) / 1k
.ends cpump

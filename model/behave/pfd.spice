* =============================================================================
* pfd.spice -- behavioural phase-frequency detector of XSPICE gates
* =============================================================================
* Edges are taken at the simulator step, so keep the step short.  Only one
* Icarus model can run in one ngspice process, so this one is built of
* native gates.

.subckt pfd vdd vss rst ref fb up upb dn dnb
rref ref lref 1
rfb  fb  lfb  1
rrst rst lrst 1
ain [lref lfb lrst] [dref dfb drst] bhv_pfd_adc

* two flops cleared together after the reset delay
aone  done  bhv_pfd_one
aup   done dref null dclear dup  dupb bhv_pfd_flop
adn   done dfb  null dclear ddn  ddnb bhv_pfd_flop
aboth [dup ddn] dboth bhv_pfd_and
adly  dboth dlate bhv_pfd_delay
aclr  [dlate drst] dclear bhv_pfd_or

aout [dup ddn] [up1 dn1] bhv_pfd_dac
bup  up  vss v = v(vdd,vss) * v(up1,vss)
bupb upb vss v = v(vdd,vss) * (1 - v(up1,vss))
bdn  dn  vss v = v(vdd,vss) * v(dn1,vss)
bdnb dnb vss v = v(vdd,vss) * (1 - v(dn1,vss))

.model bhv_pfd_adc   adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1e-12 fall_delay=1e-12)
.model bhv_pfd_dac   dac_bridge(out_low=0 out_high=1 t_rise=30p t_fall=30p)
.model bhv_pfd_one   d_pullup
.model bhv_pfd_flop  d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)
.model bhv_pfd_and   d_and(rise_delay=1e-12 fall_delay=1e-12)
.model bhv_pfd_or    d_or(rise_delay=1e-12 fall_delay=1e-12)
.model bhv_pfd_delay d_buffer(rise_delay=150e-12 fall_delay=1e-12)
.ends pfd

* comparator offset and decision time
* ------------------------------------------------------------------------------
* comparator_tb.sp: comparator offset and decision time
* ------------------------------------------------------------------------------
* Needs the corner header: models, .temp, vdd, rfac, cfac and cwire.

.include ../../build/cells/comparator.spice
.include ../../build/cells/thresholds.spice

* ------------------------------------------------------------------------------
* Supply, thresholds and reference clock
* ------------------------------------------------------------------------------
vsup vdd 0 {vdd}
xth  vdd 0 vhigh vmid vlow thresholds

* 400 MHz reference through two inverters
vref  ref0 0 pulse(0 {vdd} 0.2n 20p 20p 1.23n 2.5n)
Nd1p  ref1 ref0 vdd vdd pmos_lvt l=20n nfin=2
Nd1n  ref1 ref0 0   0   nmos_lvt l=20n nfin=2
Nd2p  clk  ref1 vdd vdd pmos_lvt l=20n nfin=4
Nd2n  clk  ref1 0   0   nmos_lvt l=20n nfin=4
cwr1  ref1 0 {cwire*cfac}
cwclk clk  0 {cwire*cfac}

* ------------------------------------------------------------------------------
* Control voltages, each held on 2 pF as the loop capacitor holds vctrl
* ------------------------------------------------------------------------------
* Both ramps cross their threshold twice, 0.5 mV a reference cycle, rising
* then falling, with a 50 mV step at the end for the decision time.
vrh   rh 0 pwl(0 {0.7*vdd-0.006} 60n {0.7*vdd+0.006} 120n {0.7*vdd-0.006}
+            120.5n {0.7*vdd-0.006} 121n {0.7*vdd+0.05})
rrh   rh vch {1k*rfac}
cch   vch 0 {2p*cfac}
vrl   rl 0 pwl(0 {0.25*vdd+0.006} 60n {0.25*vdd-0.006} 120n {0.25*vdd+0.006}
+            120.5n {0.25*vdd+0.006} 121n {0.25*vdd-0.05})
rrl   rl vcl {1k*rfac}
ccl   vcl 0 {2p*cfac}

* ------------------------------------------------------------------------------
* Comparators as in the loop, each loaded by a logic input
* ------------------------------------------------------------------------------
xhigh vch vhigh clk outh vdd 0 comparator
xlow  vlow vcl  clk outl vdd 0 comparator
Nlh   lh outh vdd vdd pmos_lvt l=20n nfin=2
Nln   lh outh 0   0   nmos_lvt l=20n nfin=2
Nll   ll outl vdd vdd pmos_lvt l=20n nfin=2
Nlm   ll outl 0   0   nmos_lvt l=20n nfin=2
cwlh  lh   0 {cwire*cfac}
cwll  ll   0 {cwire*cfac}

* Tighter charge and current tolerances cleared one timestep stop at vhigh
* under mismatch at ff. The stop reported at vhigh at ff, -40 C and rfac 1.2
* came from the load inverters' outputs, and their wire loads clear it.
.options chgtol=1e-16 abstol=1e-13
.tran 2p 126n

* ------------------------------------------------------------------------------
* Measures
* ------------------------------------------------------------------------------
.meas tran dh_rise  find par('v(vch)-v(vhigh)') when v(outh)={vdd/2} rise=1 td=5n
.meas tran dh_fall  find par('v(vch)-v(vhigh)') when v(outh)={vdd/2} fall=1 td=60n
.meas tran offset_high_mv param='500*(dh_rise+dh_fall)'
.meas tran hyst_high_mv   param='1000*(dh_rise-dh_fall)'
.meas tran dl_rise  find par('v(vlow)-v(vcl)') when v(outl)={vdd/2} rise=1 td=5n
.meas tran dl_fall  find par('v(vlow)-v(vcl)') when v(outl)={vdd/2} fall=1 td=60n
.meas tran offset_low_mv  param='500*(dl_rise+dl_fall)'
.meas tran hyst_low_mv    param='1000*(dl_rise-dl_fall)'
* Decision after the 50 mV step, from the clock edge to the output edge.
.meas tran th_step trig v(clk) val={vdd/2} rise=50 targ v(outh) val={vdd/2} rise=1 td=121n
.meas tran tl_step trig v(clk) val={vdd/2} rise=50 targ v(outl) val={vdd/2} rise=1 td=121n
.meas tran decision_high_ps param='1e12*th_step'
.meas tran decision_low_ps  param='1e12*tl_step'
.end

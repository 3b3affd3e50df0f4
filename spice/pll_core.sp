* ------------------------------------------------------------------------------
* pll_core.sp: detector, pumps, loop filter, comparators and divider
* ------------------------------------------------------------------------------
* The first divide-by-2 (TSPC) sits in vco beside the ring, so divclk is
* already at half the output frequency. C_I is ideal, spread by cfac.

.subckt pll_core vdd vss ref divclk rst pump_en park bias_en pump[2] pump[1] pump[0]
+ vctrl iprop pbias above below inside fb

* Bias and thresholds
xbias      vdd vss bias_en nbias pbias                      bias_cgm
xladder    vdd vss vhigh vmid vlow                          thresholds

* Divider, last two stages
* Each stage toggles on the falling edge of the one before, so the first
* feedback edge after reset comes four oscillator cycles after release, half a
* reference period, which lands it near the first reference edge the detector
* sees.
Ndivinvn   divclkb divclk vss vss nmos_lvt l=20n nfin=2
Ndivinvp   divclkb divclk vdd vdd pmos_lvt l=20n nfin=3
xdiv4      divclkb rst div4 div4b vdd vss                   div2_static
xdiv8      div4b rst fb fbb vdd vss                         div2_static

* Detector and pumps
xpfd       ref fb rst up upb dn dnb inside vdd vss          pfd
xcpint     up upb dn dnb vctrl pump_en pump[2] pump[1] pump[0] pbias nbias vdd vss cp_int
xcpprop    up upb dn dnb iprop pump_en pump[2] pump[1] pump[0] pbias nbias vdd vss cp_prop

* Loop capacitor
* 2.5 pF rather than 2 pF keeps the damping up at ff, where cfac 0.8 and the
* high fine gain raise K_I against the calibrated K_P.
ci         vctrl vss {2.5p*cfac}

* Park switch
* A full transmission gate, because vmid sits near mid-supply where neither
* device alone conducts well at ss.
Nparkn     vctrl park vmid vss nmos_lvt l=20n nfin=4
Nparkp     vctrl parkb vmid vdd pmos_lvt l=20n nfin=4
Nparkinvn  parkb park vss vss nmos_lvt l=20n nfin=1
Nparkinvp  parkb park vdd vdd pmos_lvt l=20n nfin=1

* Window comparators, clocked by the reference
xcmphigh   vctrl vhigh ref above vdd vss                    comparator
xcmplow    vlow vctrl ref below vdd vss                     comparator

* Wire loads
cw1        nbias  vss {cwire*cfac}
cw2        vhigh  vss {cwire*cfac}
cw3        vmid   vss {cwire*cfac}
cw4        vlow   vss {cwire*cfac}
cw5        div4   vss {cwire*cfac}
cw6        div4b  vss {cwire*cfac}
cw7        fbb    vss {cwire*cfac}
cw8        up     vss {cwire*cfac}
cw9        upb    vss {cwire*cfac}
cw10       dn     vss {cwire*cfac}
cw11       dnb    vss {cwire*cfac}
cw12       parkb  vss {cwire*cfac}
cw13       divclkb vss {cwire*cfac}
.ends pll_core

* tail leg step with ramp low
* ------------------------------------------------------------------------------
* tail_leg_tb.sp: settling of one thermometer leg through the booster
* ------------------------------------------------------------------------------
* Needs header.sp beside it: models, .temp, vdd, rfac, cfac and cwire.

.include header.sp
.include ../../build/cells/bias_cgm.spice
.include ../../build/cells/ring_tail.spice

.param tstep=2n

* ------------------------------------------------------------------------------
* Controls
* ------------------------------------------------------------------------------
* Bias, reference and ring on from the operating point, fast low and ramp
* low, band 4 and 16 legs, and leg 17 switched on at tstep.

vdd     vdd     0 {vdd}
vbiasen bias_en 0 {vdd}
vfast   fast    0 0
vramp   ramp    0 0
vctl    vctrl   0 {0.475*vdd}
vhigh   high    0 {vdd}
vlow    low     0 0
vleg    leg     0 pwl(0 0 {tstep} 0 {tstep+20p} {vdd})

* vtop held near its value at 3.2 GHz
vvtop   vtop    0 {0.55*vdd}

xbias   vdd 0 bias_en nbias pbias bias_cgm
cnb     nbias 0 {cwire*cfac}

xtail   vdd 0 vtop low high low low
+ low low low low low low low low low low low low low low leg
+ high high high high high high high high high high high high high high high high
+ ramp fast bias_en vctrl iprop pbias bias_en hold holdb ring_tail
cip     iprop 0 {cwire*cfac}

.control
set noaskquit
save i(vvtop)
tran 1p 12n 0 2p

* ------------------------------------------------------------------------------
* 98% settling of the step
* ------------------------------------------------------------------------------

meas tran ibefore avg i(vvtop) from=1n to=2n
meas tran iafter avg i(vvtop) from=11n to=12n
let istep = iafter - ibefore
let err = abs(i(vvtop) - iafter)
let tlast = vecmax(time*(err ge 0.02*abs(istep)))
let settle_ns = (tlast - 2e-9)*1e9
let step_ua = abs(istep)*1e6
let ring_ua = abs(iafter)*1e6
echo "leg_step_ua = $&step_ua"
echo "ring_current_ua = $&ring_ua"
echo "leg_settle_98_ns = $&settle_ns"
.endc

.end

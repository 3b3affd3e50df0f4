* tail reference filter settling from reset
* ------------------------------------------------------------------------------
* tail_filter_tb.sp: pbf settling of ring_tail from the reset state
* ------------------------------------------------------------------------------
* Needs header.sp beside it: models, .temp, vdd, rfac, cfac and cwire.

.include header.sp
.include ../../build/cells/bias_cgm.spice
.include ../../build/cells/ring_tail.spice

.param tstart=20p tedge=1n

* The reset state's operating point at ss, -40 C and 0.665 V has nodes of the
* disabled bias cell held by leakage alone, and Newton fails there without a
* shunt. Each run therefore starts from the operating point with 10 Gohm on
* every node and raises the shunt to 1e30 ohm at 10 ps, before the enables,
* so that no shunt loads pbf behind Rpf while it is measured.
.options rshunt=1e10

* ------------------------------------------------------------------------------
* Controls
* ------------------------------------------------------------------------------
* The operating point is the reset state: bias off with pbias held at vdd,
* reference and ring off. bias_en, ref_en and fast rise together over 1 ns,
* 20 ps into the run. A maximum step above 0.1 ns, or a 20 ps edge at ss and
* -40 C, stops the bias start-up with "timestep too small". The ring's
* enable stays low, since it switches only the sinks' gates and not the
* reference.
*
* bias_en is written point by point, every 20 ps of its edge, which holds
* the step to 20 ps through the bias start. With the 0.1 ns step alone the
* start stopped at tt on xbias.enb or xbias.ng once ring_tail had its ramp
* chain of four inverters, with either solver, depending on the run's length.

vdd     vdd    0 {vdd}
vbiasen bias_en 0 pwl(0 0 {tstart} 0
+ {tstart+0.02*tedge} {0.02*vdd} {tstart+0.04*tedge} {0.04*vdd} {tstart+0.06*tedge} {0.06*vdd} {tstart+0.08*tedge} {0.08*vdd} {tstart+0.10*tedge} {0.10*vdd}
+ {tstart+0.12*tedge} {0.12*vdd} {tstart+0.14*tedge} {0.14*vdd} {tstart+0.16*tedge} {0.16*vdd} {tstart+0.18*tedge} {0.18*vdd} {tstart+0.20*tedge} {0.20*vdd}
+ {tstart+0.22*tedge} {0.22*vdd} {tstart+0.24*tedge} {0.24*vdd} {tstart+0.26*tedge} {0.26*vdd} {tstart+0.28*tedge} {0.28*vdd} {tstart+0.30*tedge} {0.30*vdd}
+ {tstart+0.32*tedge} {0.32*vdd} {tstart+0.34*tedge} {0.34*vdd} {tstart+0.36*tedge} {0.36*vdd} {tstart+0.38*tedge} {0.38*vdd} {tstart+0.40*tedge} {0.40*vdd}
+ {tstart+0.42*tedge} {0.42*vdd} {tstart+0.44*tedge} {0.44*vdd} {tstart+0.46*tedge} {0.46*vdd} {tstart+0.48*tedge} {0.48*vdd} {tstart+0.50*tedge} {0.50*vdd}
+ {tstart+0.52*tedge} {0.52*vdd} {tstart+0.54*tedge} {0.54*vdd} {tstart+0.56*tedge} {0.56*vdd} {tstart+0.58*tedge} {0.58*vdd} {tstart+0.60*tedge} {0.60*vdd}
+ {tstart+0.62*tedge} {0.62*vdd} {tstart+0.64*tedge} {0.64*vdd} {tstart+0.66*tedge} {0.66*vdd} {tstart+0.68*tedge} {0.68*vdd} {tstart+0.70*tedge} {0.70*vdd}
+ {tstart+0.72*tedge} {0.72*vdd} {tstart+0.74*tedge} {0.74*vdd} {tstart+0.76*tedge} {0.76*vdd} {tstart+0.78*tedge} {0.78*vdd} {tstart+0.80*tedge} {0.80*vdd}
+ {tstart+0.82*tedge} {0.82*vdd} {tstart+0.84*tedge} {0.84*vdd} {tstart+0.86*tedge} {0.86*vdd} {tstart+0.88*tedge} {0.88*vdd} {tstart+0.90*tedge} {0.90*vdd}
+ {tstart+0.92*tedge} {0.92*vdd} {tstart+0.94*tedge} {0.94*vdd} {tstart+0.96*tedge} {0.96*vdd} {tstart+0.98*tedge} {0.98*vdd} {tstart+1.00*tedge} {1.00*vdd})
vrefen  ref_en  0 pwl(0 0 {tstart} 0 {tstart+tedge} {vdd})
ven     en      0 0
vfast   fast    0 pwl(0 0 {tstart} 0 {tstart+tedge} {vdd} 1 {vdd})
vramp   ramp    0 0
vctl    vctrl   0 {0.475*vdd}
vhigh   high    0 {vdd}
vlow    low     0 0

* vtop held near its value at 3.2 GHz, so the band mirror carries its current
vvtop   vtop    0 {0.55*vdd}

* ------------------------------------------------------------------------------
* Bias and tail
* ------------------------------------------------------------------------------
* Band 4 and thermometer 16, the start codes.

xbias   vdd 0 bias_en nbias pbias bias_cgm
cnb     nbias 0 {cwire*cfac}

xtail   vdd 0 vtop low high low low
+ low low low low low low low low low low low low low low low
+ high high high high high high high high high high high high high high high high
+ ramp fast ref_en vctrl iprop pbias en hold holdb ring_tail
cip     iprop 0 {cwire*cfac}

.control
set noaskquit
save v(vdd) v(pbias) v(xtail.pbf) v(fast) @n.xtail.npref[ids]

* ------------------------------------------------------------------------------
* Run 1, fast high throughout
* ------------------------------------------------------------------------------
* The final pbias is taken at 40 us. The settling time is the last time pbf
* lies 0.1 mV or more from it.

stop when time gt 10p
tran 0.1n 40u 0 0.1n
delete all
option rshunt=1e30
resume
let pfinal = v(pbias)[length(time)-1]
let vdd_pwl = v(vdd)[0]
meas tran pmid find v(pbias) at=30u
let drift_uv = (pfinal - pmid)*1e6
let err = abs(v(xtail.pbf) - pfinal)
let tsettle = vecmax(time*(err ge 1e-4))
if tsettle le 0
  echo "Error: pbf never left 0.1 mV of pbias"
  quit 1
end
let settle_us = (tsettle - 20e-12)*1e6
set pfinal_v = "$&pfinal"
set vdd_v = "$&vdd_pwl"
let iref_ua = abs(@n.xtail.npref[ids][length(time)-1])*1e6
let pbias_v = pfinal
echo "pbias_v = $&pbias_v"
echo "reference_ua = $&iref_ua"
echo "pbias_drift_30_40us_uv = $&drift_uv"
echo "settle_us = $&settle_us"

* ------------------------------------------------------------------------------
* Run 2, fast dropped at the end of the filter wait
* ------------------------------------------------------------------------------
* tw is the controller's filter wait at reset (FILTER_RESET). Offsets are
* taken from the final pbias of run 1, just after the drop and 2 and 10 us
* later, while pbf follows the rest of the bias settling through the filter.

set tw = 6e-6
let tdrop = 1.02e-9 + $tw
let tdrop2 = tdrop + 20e-12
let tend = tdrop + 12e-6
set tdrop_s = "$&tdrop"
alter @vfast[pwl] = [ 0 0 20p 0 1.02n $vdd_v $&tdrop $vdd_v $&tdrop2 0 1 0 ]
option rshunt=1e10
delete all
stop when time gt 10p
tran 0.1n $&tend 0 0.1n
delete all
option rshunt=1e30
resume
let pfinal = $pfinal_v
let tdrop = $tdrop_s
let t1 = tdrop + 50e-9
let t2 = tdrop + 2e-6
let t3 = tdrop + 10e-6
meas tran pbf1 find v(xtail.pbf) at=$&t1
meas tran pbf2 find v(xtail.pbf) at=$&t2
meas tran pbf3 find v(xtail.pbf) at=$&t3
meas tran pbfb find v(xtail.pbf) at=$&tdrop
let left_drop_uv = (pbf1 - pfinal)*1e6
let left_2us_uv = (pbf2 - pfinal)*1e6
let left_10us_uv = (pbf3 - pfinal)*1e6
let step_uv = (pbf1 - pbfb)*1e6
let wait_us = $tw*1e6
echo "wait_us = $&wait_us"
echo "drop_step_uv = $&step_uv"
echo "left_at_drop_uv = $&left_drop_uv"
echo "left_2us_uv = $&left_2us_uv"
echo "left_10us_uv = $&left_10us_uv"
.endc

.end

* tail current across the ramp edges
* ------------------------------------------------------------------------------
* tail_ramp_tb.sp: tail current step at the ramp rise and fall
* ------------------------------------------------------------------------------
* Needs header.sp beside it: models, .temp, vdd, rfac, cfac, cwire, and the
* band, legs and pump of the loop's presets at the case's process.

.include header.sp
.include ../../build/cells/bias_cgm.spice
.include ../../build/cells/ring_tail.spice
.include ../../build/cells/ring_stage.spice
.include ../../build/cells/d2c.spice
.include ../../build/cells/div2_tspc.spice
.include ../../build/cells/cp_prop.spice
.include ../../spice/vco.sp

.param trise=20n tfall=140n tedge=50p
.csparam trise={trise}
.csparam tfall={tfall}

* ------------------------------------------------------------------------------
* Controls
* ------------------------------------------------------------------------------
* Bias and reference on, fast low, vctrl at vmid and the presets' codes, as
* in lock. ramp starts low, as before the first Locked, rises at trise and
* falls at tfall.

vdd     vdd     0 {vdd}
vbiasen bias_en 0 {vdd}
vfast   fast    0 0
vctl    vctrl   0 {0.475*vdd}
vramp   ramp    0 pwl(0 0 {trise} 0 {trise+tedge} {vdd} {tfall} {vdd} {tfall+tedge} 0)

vb3     b3      0 {vdd*(floor(band/8) - 2*floor(band/16))}
vb2     b2      0 {vdd*(floor(band/4) - 2*floor(band/8))}
vb1     b1      0 {vdd*(floor(band/2) - 2*floor(band/4))}
vb0     b0      0 {vdd*(band - 2*floor(band/2))}

vt30    t30     0 {vdd*(legs > 30)}
vt29    t29     0 {vdd*(legs > 29)}
vt28    t28     0 {vdd*(legs > 28)}
vt27    t27     0 {vdd*(legs > 27)}
vt26    t26     0 {vdd*(legs > 26)}
vt25    t25     0 {vdd*(legs > 25)}
vt24    t24     0 {vdd*(legs > 24)}
vt23    t23     0 {vdd*(legs > 23)}
vt22    t22     0 {vdd*(legs > 22)}
vt21    t21     0 {vdd*(legs > 21)}
vt20    t20     0 {vdd*(legs > 20)}
vt19    t19     0 {vdd*(legs > 19)}
vt18    t18     0 {vdd*(legs > 18)}
vt17    t17     0 {vdd*(legs > 17)}
vt16    t16     0 {vdd*(legs > 16)}
vt15    t15     0 {vdd*(legs > 15)}
vt14    t14     0 {vdd*(legs > 14)}
vt13    t13     0 {vdd*(legs > 13)}
vt12    t12     0 {vdd*(legs > 12)}
vt11    t11     0 {vdd*(legs > 11)}
vt10    t10     0 {vdd*(legs > 10)}
vt9     t9      0 {vdd*(legs > 9)}
vt8     t8      0 {vdd*(legs > 8)}
vt7     t7      0 {vdd*(legs > 7)}
vt6     t6      0 {vdd*(legs > 6)}
vt5     t5      0 {vdd*(legs > 5)}
vt4     t4      0 {vdd*(legs > 4)}
vt3     t3      0 {vdd*(legs > 3)}
vt2     t2      0 {vdd*(legs > 2)}
vt1     t1      0 {vdd*(legs > 1)}
vt0     t0      0 {vdd*(legs > 0)}

* ------------------------------------------------------------------------------
* Ring for the level of vtop
* ------------------------------------------------------------------------------
* The whole oscillator at the same codes, started 20 ps into the first run,
* gives the ring's mean vtop. It is disabled with its divider in reset for
* the second run. As in the ring decks, the operating point at -40 C
* converges only with a shunt on every node, so both runs solve it with
* 10 Gohm. The second run raises the shunt to 1e30 ohm 10 ps in, because
* the shunt pulls nramp down behind Rramp while ramp is high.

.options rshunt=1e10

ven     en      0 pwl(0 0 20p 0 40p {vdd})
voen    oen     0 {vdd}
vrst    rst     0 pwl(0 {vdd} 0.3n {vdd} 0.35n 0)
vrampr  rampr   0 0
xvco    vdd 0 en oen b3 b2 b1 b0
+ t30 t29 t28 t27 t26 t25 t24 t23 t22 t21 t20 t19 t18 t17 t16 t15
+ t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0
+ rampr fast bias_en vctrl iring pbias rst clki clkq clkdiv2 vco
cir     iring   0 {cwire*cfac}
ccli    clki    0 {1f*cfac}
cclq    clkq    0 {1f*cfac}
ccld    clkdiv2 0 {1f*cfac}

* ------------------------------------------------------------------------------
* Tail under test, bias and idle proportional pump
* ------------------------------------------------------------------------------
* vvtop takes the ring's mean vtop from the first run.

vvtop   vtop    0 0
xtail   vdd 0 vtop b3 b2 b1 b0
+ t30 t29 t28 t27 t26 t25 t24 t23 t22 t21 t20 t19 t18 t17 t16 t15
+ t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0
+ ramp fast bias_en vctrl iprop pbias bias_en hold holdb ring_tail

xbias   vdd 0 bias_en nbias pbias bias_cgm

vpu     pu      0 0
vpub    pub     0 {vdd}
vp2     p2      0 {vdd*(floor(pump/4) - 2*floor(pump/8))}
vp1     p1      0 {vdd*(floor(pump/2) - 2*floor(pump/4))}
vp0     p0      0 {vdd*(pump - 2*floor(pump/2))}
xprop   pu pub 0 vdd iprop bias_en p2 p1 p0 pbias nbias vdd 0 cp_prop

cnb     nbias   0 {cwire*cfac}
cip     iprop   0 {cwire*cfac}
chd     hold    0 {cwire*cfac}
chb     holdb   0 {cwire*cfac}

.nodeset v(xbias.enb)=0

.control
set noaskquit

* ------------------------------------------------------------------------------
* Run 1, mean vtop of the running ring
* ------------------------------------------------------------------------------
* Taken over six I tap periods after 4.5 ns, once the ring has settled from
* its start.

save v(xvco.tapi) v(xvco.vtop)
tran 2p 7n 0 2p
let vsup = @vdd[dc]
let ta = -1
let tb = -1
meas tran ta when v(xvco.tapi)=vsup/2 rise=1 from=4.5n
meas tran tb when v(xvco.tapi)=vsup/2 rise=7 from=4.5n
if ta < 0 or tb <= ta
  echo "Error: the ring did not run in the first run"
  quit 1
end
let vring = -1
meas tran vring avg v(xvco.vtop) from=$&ta to=$&tb
if vring le 0
  echo "Error: no mean vtop"
  quit 1
end
let ring_ghz = 6e-9/(tb - ta)
echo "ring_ghz = $&ring_ghz"
echo "vtop_v = $&vring"

* ------------------------------------------------------------------------------
* Run 2, ramp rise and fall on the tail alone
* ------------------------------------------------------------------------------

alter @vvtop[dc] = $&vring
alter @ven[pwl] = [ 0 0 1 0 ]
alter @vrst[pwl] = [ 0 $&vsup 1 $&vsup ]
delete all
destroy all
save i(vvtop) v(xtail.nramp) v(xtail.nsum)
stop when time gt 10p
tran 5p 170n 0 5p
delete all
option rshunt=1e30
resume
let tend = time[length(time)-1]
if tend lt 169e-9
  echo "Error: the second run stopped early"
  quit 1
end
let failed = 0

let itail = i(vvtop)
let nramp = v(xtail.nramp)

* Level before each edge, over 2 ns
let t_a = trise - 2e-9
let t_b = tfall - 2e-9
let i0 = -1
let n0 = -1
let if0 = -1
let nf0 = -1
meas tran i0 avg itail from=$&t_a to=$&trise
meas tran n0 avg nramp from=$&t_a to=$&trise
meas tran if0 avg itail from=$&t_b to=$&tfall
meas tran nf0 avg nramp from=$&t_b to=$&tfall
if i0 le 0 or n0 le 0 or if0 le 0 or nf0 le 0
  echo "Error: a level before the ramp edges was not measured"
  let failed = 1
end

* Rise, over 1 ns ending 5 ns and 100 ns after it
let t_c = trise + 4e-9
let t_d = trise + 5e-9
let t_e = trise + 99e-9
let t_f = trise + 100e-9
let i5 = -1
let n5 = -1
let i100 = -1
let n100 = -1
meas tran i5 avg itail from=$&t_c to=$&t_d
meas tran n5 avg nramp from=$&t_c to=$&t_d
meas tran i100 avg itail from=$&t_e to=$&t_f
meas tran n100 avg nramp from=$&t_e to=$&t_f
if i5 le 0 or n5 le 0 or i100 le 0 or n100 le 0
  echo "Error: the tail after the ramp rise was not measured"
  let failed = 1
end

* Largest excursions of the current and of nsum within 5 ns of the rise
let imin_r = -1
let imax_r = -1
let nsum_r = -1
let ns0 = -1
meas tran ns0 avg v(xtail.nsum) from=$&t_a to=$&trise
meas tran imin_r min itail from=$&trise to=$&t_d
meas tran imax_r max itail from=$&trise to=$&t_d
meas tran nsum_r min v(xtail.nsum) from=$&trise to=$&t_d
if imin_r le 0 or imax_r le 0 or nsum_r lt 0 or ns0 le 0
  echo "Error: the excursion at the ramp rise was not measured"
  let failed = 1
end

* Fall, the largest dip within 5 ns and the level over 1 ns ending 20 ns
* after it
let t_g = tfall + 5e-9
let t_h = tfall + 19e-9
let t_i = tfall + 20e-9
let imin_f = -1
let i20 = -1
let n20 = -1
meas tran imin_f min itail from=$&tfall to=$&t_g
meas tran i20 avg itail from=$&t_h to=$&t_i
meas tran n20 avg nramp from=$&t_h to=$&t_i
if imin_f le 0 or i20 le 0 or n20 le 0
  echo "Error: the tail after the ramp fall was not measured"
  let failed = 1
end

* Last time after the fall at which the current lies 0.1 uA or more from
* its level 20 ns after it
let late = (time ge tfall)*(time le t_i)
let err = abs(itail - i20)*late
let tlast = vecmax(time*(err ge 1e-7))
let fall_settle_ns = (tlast - tfall)*1e9

if failed
  echo "Error: tail_ramp_tb has unmeasured figures"
  quit 1
end

let tail_ua = i0*1e6
let rise_5ns_ua = (i5 - i0)*1e6
let rise_100ns_ua = (i100 - i0)*1e6
let rise_nramp_5ns_mv = (n5 - n0)*1e3
let rise_nramp_100ns_mv = (n100 - n0)*1e3
let rise_low_ua = (imin_r - i0)*1e6
let rise_high_ua = (imax_r - i0)*1e6
let rise_nsum_dip_mv = (nsum_r - ns0)*1e3
let fall_dip_ua = (imin_f - if0)*1e6
let fall_20ns_ua = (i20 - if0)*1e6
let fall_nramp_20ns_mv = (n20 - nf0)*1e3
let cycle_ua = (i20 - i0)*1e6
echo "tail_ua = $&tail_ua"
echo "rise_5ns_ua = $&rise_5ns_ua"
echo "rise_100ns_ua = $&rise_100ns_ua"
echo "rise_nramp_5ns_mv = $&rise_nramp_5ns_mv"
echo "rise_nramp_100ns_mv = $&rise_nramp_100ns_mv"
echo "rise_low_ua = $&rise_low_ua"
echo "rise_high_ua = $&rise_high_ua"
echo "rise_nsum_dip_mv = $&rise_nsum_dip_mv"
echo "fall_dip_ua = $&fall_dip_ua"
echo "fall_settle_ns = $&fall_settle_ns"
echo "fall_20ns_ua = $&fall_20ns_ua"
echo "fall_nramp_20ns_mv = $&fall_nramp_20ns_mv"
echo "cycle_ua = $&cycle_ua"
.endc

.end

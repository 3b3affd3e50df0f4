ring tail leg ramp, leg steps and pbias filter start at tt
* ------------------------------------------------------------------------------
* ring_ramp.sp: leg ramp, leg steps and pbias filter start of ring_tail
* ------------------------------------------------------------------------------
* Run outside signoff, from a folder whose .spiceinit loads the BSIM-CMG OSDI
* model with one thread: ngspice -b bench/ring_ramp.sp (paths are relative to
* this file).

.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.temp 25
.param vdd=0.70 rfac=1.0 cfac=1.0 cwire=0.15f

.include ../build/cells/bias_cgm.spice
.include ../build/cells/ring_tail.spice

* ------------------------------------------------------------------------------
* Bench
* ------------------------------------------------------------------------------
* The tail drives vtop held at its 3.2 GHz level, band 4, thermometer 15, vctrl
* at vmid. The ring current is read from the two band switches that band 4
* turns on, since the current of vtop's source rings under trap integration.
* Leg 15 is the one stepped.

vsupply vdd     0 {vdd}
vone    one     0 {vdd}
vbias   benin   0 pwl(0 {vdd} 1 {vdd})
ven     enin    0 pwl(0 {vdd} 1 {vdd})
vramp   ramp    0 pwl(0 0 1 0)
vleg    leg     0 pwl(0 0 1 0)
vctl    vctrl   0 {0.475*vdd}
vtop    vtop    0 {0.38*vdd/0.7}

* Enables through two inverters each, for real edges
xbd1 benin  benb    vdd 0 driver
xbd2 benb   benable vdd 0 driver
xed1 enin   enb     vdd 0 driver
xed2 enb    en      vdd 0 driver

.subckt driver in out vdd vss
np out in vdd vdd pmos_lvt l=40n nfin=2
nn out in vss vss nmos_lvt l=40n nfin=2
cw out vss {cwire*cfac}
.ends driver

xbias vdd 0 benable nbias pbias bias_cgm
cnb   nbias 0 {cwire*cfac}

xtail vdd 0 vtop 0 one 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ leg one one one one one one one one one one one one one one one
+ ramp vctrl iprop pbias en hold holdb ring_tail

.control
set noaskquit
save v(xtail.fdlyc) v(xtail.pbf) v(pbias) @n.xtail.npsbase[ids] @n.xtail.npsu1[ids]
let vdd_v = 0.70

* ------------------------------------------------------------------------------
* pbias filter offset
* ------------------------------------------------------------------------------
* Gate leakage of Npref through Rpf shifts pbf from pbias.

let pbias_v = 0
op
let pbias_v = v(pbias)
if pbias_v = 0
  echo "error: operating point failed"
  quit 1
end
let filter_offset_mv = (v(xtail.pbf) - v(pbias))*1e3
echo "filter_offset_mv = $&filter_offset_mv"

* ------------------------------------------------------------------------------
* Leg step with ramp low
* ------------------------------------------------------------------------------
* Leg on at 2 ns and off at 12 ns. Settling is counted from the middle of the
* 50 ps edge.

alter @vleg[pwl] = [ 0 0 2n 0 2.05n $&vdd_v 12n $&vdd_v 12.05n 0 ]
tran 5p 20n 0 0.05n
let itail = -(@n.xtail.npsbase[ids] + @n.xtail.npsu1[ids])
meas tran i0 avg itail from=1.5n to=2n
meas tran i1 avg itail from=11.5n to=12n
let lvl90 = i0 + 0.9*(i1 - i0)
let lvl98 = i0 + 0.98*(i1 - i0)
let lvl10 = i0 + 0.1*(i1 - i0)
let t90 = 0
let t98 = 0
let f90 = 0
meas tran t90 when itail=lvl90 rise=1 td=2n
meas tran t98 when itail=lvl98 rise=1 td=2n
meas tran f90 when itail=lvl10 fall=1 td=12n
if t90 le 2n or t98 le 2n or f90 le 12n
  echo "error: leg step with ramp low not measured"
  quit 1
end
let ring_current_ua = i0*1e6
let step_low_ua = (i1 - i0)*1e6
let settle90_ns = (t90 - 2.025e-9)*1e9
let settle98_ns = (t98 - 2.025e-9)*1e9
let release90_ns = (f90 - 12.025e-9)*1e9
echo "ring_current_ua = $&ring_current_ua"
echo "step_low_ua = $&step_low_ua"
echo "settle90_ns = $&settle90_ns"
echo "settle98_ns = $&settle98_ns"
echo "release90_ns = $&release90_ns"

* ------------------------------------------------------------------------------
* Leg step with ramp high
* ------------------------------------------------------------------------------

alter @vramp[pwl] = [ 0 $&vdd_v 1 $&vdd_v ]
alter @vleg[pwl] = [ 0 0 100n 0 100.05n $&vdd_v ]
tran 1n 8u 0 5n
let itail = -(@n.xtail.npsbase[ids] + @n.xtail.npsu1[ids])
meas tran h0 avg itail from=50n to=100n
meas tran h1 avg itail from=7.9u to=8u
let lvl10 = h0 + 0.1*(h1 - h0)
let lvl90 = h0 + 0.9*(h1 - h0)
let r10 = 0
let r90 = 0
meas tran r10 when itail=lvl10 rise=1 td=100n
meas tran r90 when itail=lvl90 rise=1 td=100n
if r90 le r10
  echo "error: leg ramp not measured"
  quit 1
end
let step_high_ua = (h1 - h0)*1e6
let ramp_10_90_us = (r90 - r10)*1e6
echo "step_high_ua = $&step_high_ua"
echo "ramp_10_90_us = $&ramp_10_90_us"

* ------------------------------------------------------------------------------
* ramp rising with the codes still
* ------------------------------------------------------------------------------
* The booster and the bypass let go together. The ring current must not jump.

alter @vleg[pwl] = [ 0 0 1 0 ]
alter @vramp[pwl] = [ 0 0 100n 0 100.05n $&vdd_v ]
tran 0.2n 3u 0 1n
let itail = -(@n.xtail.npsbase[ids] + @n.xtail.npsu1[ids])
let b0 = 0
let bend = 0
meas tran b0 avg itail from=50n to=100n
meas tran bmax max itail from=100n to=3u
meas tran bmin min itail from=100n to=3u
meas tran bend avg itail from=2.9u to=3u
if b0 le 0 or bend le 0
  echo "error: ramp rise not measured"
  quit 1
end
let ramp_on_up_ua = (bmax - b0)*1e6
let ramp_on_down_ua = (b0 - bmin)*1e6
let ramp_on_end_ua = (bend - b0)*1e6
echo "ramp_on_up_ua = $&ramp_on_up_ua"
echo "ramp_on_down_ua = $&ramp_on_down_ua"
echo "ramp_on_end_ua = $&ramp_on_end_ua"

* ------------------------------------------------------------------------------
* Cold start of bias and tail together
* ------------------------------------------------------------------------------
* Both enables rise at 10 ns from the off state. The bypass of the pbias filter
* must outlast the bias start.

alter @vramp[pwl] = [ 0 0 1 0 ]
alter @vbias[pwl] = [ 0 0 10n 0 10.02n $&vdd_v ]
alter @ven[pwl] = [ 0 0 10n 0 10.02n $&vdd_v ]
tran 0.1n 6u 0 0.1n
let itail = -(@n.xtail.npsbase[ids] + @n.xtail.npsu1[ids])
let vhalf = vdd_v/2
let trel = 0
meas tran trel when v(xtail.fdlyc)=vhalf fall=1 td=10n
if trel le 10n
  echo "error: bypass release not found"
  quit 1
end
let sfinal = 0
meas tran sfinal find itail at=6u
if sfinal le 0
  echo "error: cold start did not reach 6 us"
  quit 1
end
let s99 = 0.99*sfinal
let t99 = 0
meas tran t99 when itail=s99 rise=1 td=10n
if t99 le 10n
  echo "error: start not measured"
  quit 1
end
let start_99_us = (t99 - 10.01e-9)*1e6
meas tran srel find itail at=trel
meas tran vrel find v(xtail.pbf) at=trel
meas tran vend find v(xtail.pbf) at=6u
let bypass_us = (trel - 10.01e-9)*1e6
let release_error_pct = (srel/sfinal - 1)*100
let filter_step_mv = (vend - vrel)*1e3

echo "bypass_us = $&bypass_us"
echo "start_99_us = $&start_99_us"
echo "release_error_pct = $&release_error_pct"
echo "filter_step_mv = $&filter_step_mv"
.endc

.end

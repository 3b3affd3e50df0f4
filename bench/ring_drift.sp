ring fixed-code frequency drift over temperature at tt
* ------------------------------------------------------------------------------
* ring_drift.sp: fixed-code frequency drift over temperature at tt
* ------------------------------------------------------------------------------
* Run outside signoff, from a folder whose .spiceinit loads the BSIM-CMG OSDI
* model with one thread: ngspice -b bench/ring_drift.sp (paths are relative to
* this file).

.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.temp 25
.param vdd=0.70 rfac=1.0 cfac=1.0 cwire=0.15f

* Standby leaves ring and stack nodes held by leakage alone, which at -40 C is
* too little for the operating point to converge. 1 Gohm to ground, with the
* divider held in reset until the ring runs, is enough.
.options rshunt=1e9

.include ../build/cells/bias_cgm.spice
.include ../build/cells/ring_stage.spice
.include ../build/cells/ring_tail.spice
.include ../build/cells/d2c.spice
.include ../build/cells/div2_tspc.spice
.include ../spice/vco.sp

* ------------------------------------------------------------------------------
* Bench
* ------------------------------------------------------------------------------
* Thermometer 16 and vctrl at vmid throughout; the band is searched at 25 C.

vsupply vdd     0 {vdd}
vbias   benable 0 {vdd}
ven     en      0 pwl(0 0 20p {vdd})
voen    oen     0 {vdd}
vrst    rst     0 pwl(0 {vdd} 0.3n {vdd} 0.35n 0)
vramp   ramp    0 0
vhi     one     0 {vdd}
vctl    vset    0 {0.475*vdd}
rctl    vset    vctrl 2k
cctl    vctrl   0 50f

vb3 b3 0 pwl(0 0 1 0)
vb2 b2 0 pwl(0 0 1 0)
vb1 b1 0 pwl(0 0 1 0)
vb0 b0 0 pwl(0 0 1 0)

xbias vdd 0 benable nbias pbias bias_cgm
cnb   nbias 0 {cwire*cfac}

xvco vdd 0 en oen b3 b2 b1 b0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ one one one one one one one one one one one one one one one one
+ ramp 0 benable vctrl iprop pbias rst clki clkq clkdiv2 vco
cip   iprop 0 {cwire*cfac}

xloadi clki    vdd 0 ring_load
xloadq clkq    vdd 0 ring_load
xloadd clkdiv2 vdd 0 ring_load

.subckt ring_load in vdd vss
nlp out in vdd vdd pmos_lvt l=20n nfin=2
nln out in vss vss nmos_lvt l=20n nfin=2
cw  out vss {cwire*cfac}
.ends ring_load

.control
set noaskquit
save v(xvco.tapi) v(vdd)
let vdd_v = 0.70

* ------------------------------------------------------------------------------
* Band search at 25 C
* ------------------------------------------------------------------------------
* Every band at mid-scale in one transient, codes ramped between stops. The
* bands nearest 3.2 GHz and 4.0 GHz are kept.

stop when time = 2.5e-9
tran 2p 400n 0 2p
let fband = vector(16)
let fest  = 1.8e9
let tnow  = 2.5e-9
let last  = vector(4)*0
let level = vector(4)*0
let b = 0
while b lt 16
  let level[0] = vdd_v*floor(b/8)
  let level[1] = vdd_v*(floor(b/4) - 2*floor(b/8))
  let level[2] = vdd_v*(floor(b/2) - 2*floor(b/4))
  let level[3] = vdd_v*(b - 2*floor(b/2))
  let tramp = tnow + 50e-12
  let lo = last[0]
  let hi = level[0]
  alter @vb3[pwl] = [ 0 $&lo $&tnow $&lo $&tramp $&hi 1 $&hi ]
  let lo = last[1]
  let hi = level[1]
  alter @vb2[pwl] = [ 0 $&lo $&tnow $&lo $&tramp $&hi 1 $&hi ]
  let lo = last[2]
  let hi = level[2]
  alter @vb1[pwl] = [ 0 $&lo $&tnow $&lo $&tramp $&hi 1 $&hi ]
  let lo = last[3]
  let hi = level[3]
  alter @vb0[pwl] = [ 0 $&lo $&tnow $&lo $&tramp $&hi 1 $&hi ]
  let last = level
  let tfrom = tnow + 0.3e-9
  let tend  = tfrom + 2.5/fest
  delete all
  stop when time gt $&tend
  resume
  let ta = 0
  let tb = 0
  meas tran ta when v(xvco.tapi)=0.35 rise=1 td=$&tfrom
  meas tran tb when v(xvco.tapi)=0.35 rise=2 td=$&tfrom
  if tb le ta
    echo "error: band $&b did not oscillate"
    quit 1
  end
  let fband[b] = 1/(tb - ta)
  let fest = fband[b]
  let tnow = tend
  let b = b + 1
end

let band32 = 0
let band40 = 0
let best32 = 1e12
let best40 = 1e12
let b = 0
while b lt 16
  if abs(fband[b] - 3.2e9) lt best32
    let best32 = abs(fband[b] - 3.2e9)
    let band32 = b
  end
  if abs(fband[b] - 4.0e9) lt best40
    let best40 = abs(fband[b] - 4.0e9)
    let band40 = b
  end
  let b = b + 1
end
let f32_25 = fband[band32]
let f40_25 = fband[band40]
echo "band_3g2 = $&band32"
echo "band_4g0 = $&band40"

* Each transient starts a new plot, so results are kept as shell variables.
set band32 = "$&band32"
set band40 = "$&band40"
set f32_25 = "$&f32_25"
set f40_25 = "$&f40_25"

* Windows of four 25 C periods
* Each window must hold three rising edges at -40 and 125 C too, where a band
* can run up to a quarter slower than at 25 C, so no stop is fixed in time.
let tswitch = 2.5e-9 + 4/f32_25
let tramp   = tswitch + 50e-12
let tfrom40 = tswitch + 0.4e-9
let tend40  = tfrom40 + 4/f40_25
set tswitch = "$&tswitch"
set tramp   = "$&tramp"
set tfrom40 = "$&tfrom40"
set tend40  = "$&tend40"

* ------------------------------------------------------------------------------
* Both bands at -40 C
* ------------------------------------------------------------------------------
* A fresh transient started through the oscillator's own enable, the 3.2 GHz
* band first and the 4.0 GHz band after a stop.

option temp=-40
let vdd_v = 0.70
let b = $band32
let h3 = vdd_v*floor(b/8)
let h2 = vdd_v*(floor(b/4) - 2*floor(b/8))
let h1 = vdd_v*(floor(b/2) - 2*floor(b/4))
let h0 = vdd_v*(b - 2*floor(b/2))
alter @vb3[pwl] = [ 0 $&h3 1 $&h3 ]
alter @vb2[pwl] = [ 0 $&h2 1 $&h2 ]
alter @vb1[pwl] = [ 0 $&h1 1 $&h1 ]
alter @vb0[pwl] = [ 0 $&h0 1 $&h0 ]
delete all
stop when time = $tswitch
tran 2p 400n 0 2p
let vdd_v = 0.70
let b = $band32
let h3 = vdd_v*floor(b/8)
let h2 = vdd_v*(floor(b/4) - 2*floor(b/8))
let h1 = vdd_v*(floor(b/2) - 2*floor(b/4))
let h0 = vdd_v*(b - 2*floor(b/2))
let ta = 0
let tb = 0
meas tran ta when v(xvco.tapi)=0.35 rise=1 td=2.5n
meas tran tb when v(xvco.tapi)=0.35 rise=3 td=2.5n
if tb le ta
  echo "error: no oscillation at -40 C"
  quit 1
end
let f32 = 2/(tb - ta)
set f32_cold = "$&f32"

let b = $band40
let l3 = vdd_v*floor(b/8)
let l2 = vdd_v*(floor(b/4) - 2*floor(b/8))
let l1 = vdd_v*(floor(b/2) - 2*floor(b/4))
let l0 = vdd_v*(b - 2*floor(b/2))
alter @vb3[pwl] = [ 0 $&h3 $tswitch $&h3 $tramp $&l3 1 $&l3 ]
alter @vb2[pwl] = [ 0 $&h2 $tswitch $&h2 $tramp $&l2 1 $&l2 ]
alter @vb1[pwl] = [ 0 $&h1 $tswitch $&h1 $tramp $&l1 1 $&l1 ]
alter @vb0[pwl] = [ 0 $&h0 $tswitch $&h0 $tramp $&l0 1 $&l0 ]
delete all
stop when time gt $tend40
resume
let ta = 0
let tb = 0
meas tran ta when v(xvco.tapi)=0.35 rise=1 td=$tfrom40
meas tran tb when v(xvco.tapi)=0.35 rise=3 td=$tfrom40
if tb le ta
  echo "error: no oscillation at -40 C"
  quit 1
end
let f40 = 2/(tb - ta)
set f40_cold = "$&f40"

* ------------------------------------------------------------------------------
* Both bands at 125 C
* ------------------------------------------------------------------------------
* A fresh transient started through the oscillator's own enable, the 3.2 GHz
* band first and the 4.0 GHz band after a stop.

option temp=125
let vdd_v = 0.70
let b = $band32
let h3 = vdd_v*floor(b/8)
let h2 = vdd_v*(floor(b/4) - 2*floor(b/8))
let h1 = vdd_v*(floor(b/2) - 2*floor(b/4))
let h0 = vdd_v*(b - 2*floor(b/2))
alter @vb3[pwl] = [ 0 $&h3 1 $&h3 ]
alter @vb2[pwl] = [ 0 $&h2 1 $&h2 ]
alter @vb1[pwl] = [ 0 $&h1 1 $&h1 ]
alter @vb0[pwl] = [ 0 $&h0 1 $&h0 ]
delete all
stop when time = $tswitch
tran 2p 400n 0 2p
let vdd_v = 0.70
let b = $band32
let h3 = vdd_v*floor(b/8)
let h2 = vdd_v*(floor(b/4) - 2*floor(b/8))
let h1 = vdd_v*(floor(b/2) - 2*floor(b/4))
let h0 = vdd_v*(b - 2*floor(b/2))
let ta = 0
let tb = 0
meas tran ta when v(xvco.tapi)=0.35 rise=1 td=2.5n
meas tran tb when v(xvco.tapi)=0.35 rise=3 td=2.5n
if tb le ta
  echo "error: no oscillation at 125 C"
  quit 1
end
let f32 = 2/(tb - ta)
set f32_hot = "$&f32"

let b = $band40
let l3 = vdd_v*floor(b/8)
let l2 = vdd_v*(floor(b/4) - 2*floor(b/8))
let l1 = vdd_v*(floor(b/2) - 2*floor(b/4))
let l0 = vdd_v*(b - 2*floor(b/2))
alter @vb3[pwl] = [ 0 $&h3 $tswitch $&h3 $tramp $&l3 1 $&l3 ]
alter @vb2[pwl] = [ 0 $&h2 $tswitch $&h2 $tramp $&l2 1 $&l2 ]
alter @vb1[pwl] = [ 0 $&h1 $tswitch $&h1 $tramp $&l1 1 $&l1 ]
alter @vb0[pwl] = [ 0 $&h0 $tswitch $&h0 $tramp $&l0 1 $&l0 ]
delete all
stop when time gt $tend40
resume
let ta = 0
let tb = 0
meas tran ta when v(xvco.tapi)=0.35 rise=1 td=$tfrom40
meas tran tb when v(xvco.tapi)=0.35 rise=3 td=$tfrom40
if tb le ta
  echo "error: no oscillation at 125 C"
  quit 1
end
let f40 = 2/(tb - ta)
set f40_hot = "$&f40"

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
* Drift is the spread of the three frequencies, highest less lowest, as a
* share of the 25 C frequency: a part locked anywhere in the range may have
* to follow all of it. Points between the three temperatures are not run.

let f32 = vector(3)
let f32[0] = $f32_cold
let f32[1] = $f32_25
let f32[2] = $f32_hot
let f40 = vector(3)
let f40[0] = $f40_cold
let f40[1] = $f40_25
let f40[2] = $f40_hot
let f32_cold_ghz  = f32[0]/1e9
let f32_room_ghz  = f32[1]/1e9
let f32_hot_ghz   = f32[2]/1e9
let f40_cold_ghz  = f40[0]/1e9
let f40_room_ghz  = f40[1]/1e9
let f40_hot_ghz   = f40[2]/1e9
let drift_3g2_pct = (vecmax(f32) - vecmin(f32))/f32[1]*100
let drift_4g0_pct = (vecmax(f40) - vecmin(f40))/f40[1]*100
echo "f_3g2_cold_ghz = $&f32_cold_ghz"
echo "f_3g2_room_ghz = $&f32_room_ghz"
echo "f_3g2_hot_ghz = $&f32_hot_ghz"
echo "f_4g0_cold_ghz = $&f40_cold_ghz"
echo "f_4g0_room_ghz = $&f40_room_ghz"
echo "f_4g0_hot_ghz = $&f40_hot_ghz"
echo "drift_3g2_pct = $&drift_3g2_pct"
echo "drift_4g0_pct = $&drift_4g0_pct"
.endc

.end

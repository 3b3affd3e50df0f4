ring bench: tuning range, band overlap and loop gains of vco
* ------------------------------------------------------------------------------
* ring.sp: tuning range, band overlap and loop gains of vco
* ------------------------------------------------------------------------------

.param cwire=0.15f

* Standby leaves ring and stack nodes held by leakage alone, which at -40 C is
* too little for the operating point to converge. 1 Gohm to ground, with the
* divider held in reset until the ring runs, is enough.
.options rshunt=1e9
.include spice/vco.sp

* ------------------------------------------------------------------------------
* Supplies and static controls
* ------------------------------------------------------------------------------
* The bias is on from the start. The oscillator is enabled at 20 ps, so it
* starts through its own hold.

vsupply vdd 0 {vdd}
vbias   benable 0 {vdd}
ven     en   0 pwl(0 0 20p {vdd})
voen    oen  0 {vdd}
vrst    rst  0 pwl(0 {vdd} 0.3n {vdd} 0.35n 0)
vramp   ramp 0 0

* Every code below is a ramp, altered between stops, since a step on a gate
* can stall the Newton iteration of the device models.
vb3 b3 0 pwl(0 0 1 0)
vb2 b2 0 pwl(0 0 1 0)
vb1 b1 0 pwl(0 0 1 0)
vb0 b0 0 pwl(0 0 1 0)

* Thermometer in three groups: bits 15 to 0, bit 16 alone, bits 30 to 17.
vtlow  tlow  0 pwl(0 0 1 0)
vt16   t16   0 pwl(0 0 1 0)
vthigh thigh 0 pwl(0 0 1 0)

* vctrl through a resistor and a small share of the loop capacitor
vctl  vset  0 pwl(0 {0.25*vdd} 1 {0.25*vdd})
rctl  vset  vctrl 2k
cctl  vctrl 0 50f
iprop iprop 0 pwl(0 0 1 0)

* ------------------------------------------------------------------------------
* Bias and oscillator
* ------------------------------------------------------------------------------

xbias vdd 0 benable nbias pbias bias_cgm
cnb   nbias 0 {cwire*cfac}

xvco vdd 0 en oen b3 b2 b1 b0
+ thigh thigh thigh thigh thigh thigh thigh thigh thigh thigh thigh thigh thigh thigh
+ t16
+ tlow tlow tlow tlow tlow tlow tlow tlow tlow tlow tlow tlow tlow tlow tlow tlow
+ ramp 0 benable vctrl iprop pbias rst clki clkq clkdiv2 vco

* ------------------------------------------------------------------------------
* Next-stage loads on the outputs
* ------------------------------------------------------------------------------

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
save v(xvco.tapi) v(xvco.vtop) v(vdd)
save @n.xvco.xtail.npsbase[ids] @n.xvco.xtail.npss0[ids] @n.xvco.xtail.npss1[ids]
save @n.xvco.xtail.npsu1[ids] @n.xvco.xtail.npsu2[ids] @n.xvco.xtail.npsu3[ids]

* ------------------------------------------------------------------------------
* Start
* ------------------------------------------------------------------------------
* One transient runs throughout, and the codes are changed between stops.
* Vectors made before it would sit in another plot, so it is started first.
* The 2 ps step is needed: at 3.6 ps the device models stall the Newton loop.

stop when time = 1.8e-9
tran 2p 400n 0 2p

let vdd_v  = v(vdd)[0]
let target = 3.2e9
let fest   = 1.2e9
let tnow   = 1.8e-9
let level  = vector(9)*0
let last   = vector(9)*0
let last[7] = 0.25*vdd_v

* ------------------------------------------------------------------------------
* Run list
* ------------------------------------------------------------------------------
* Runs 0 to 15 take the low end of bands 0 to 15, runs 16 to 31 the high end
* of bands 15 to 0, so that mostly the band alone changes between runs. Runs
* 32 to 37 are set after the sweep: the band nearest 3.2 GHz at mid-scale,
* then vctrl at vlow and vhigh, the next band, 50 uA drawn from iprop, and
* thermometer 17 last, so that the legs move only twice in these runs.

let nruns  = 38
let rband  = vector(nruns)
let rtherm = vector(nruns)
let rvctl  = vector(nruns)
let riprop = vector(nruns)*0
let rfreq  = vector(nruns)*0
let rcur   = vector(nruns)*0
let rvtop  = vector(nruns)*0
let fmin_b = vector(16)
let fmax_b = vector(16)
let k = 0
while k lt 16
  let rband[k] = k
  let rtherm[k] = 0
  let rvctl[k] = 0.25*vdd_v
  let rband[16+k] = 15 - k
  let rtherm[16+k] = 31
  let rvctl[16+k] = 0.70*vdd_v
  let k = k + 1
end
let preset = 0

* ------------------------------------------------------------------------------
* Runs
* ------------------------------------------------------------------------------

let k = 0
while k lt nruns
  if k = 32
    let b = 0
    while b lt 16
      let fmin_b[b] = rfreq[b]
      let fmax_b[b] = rfreq[31-b]
      let b = b + 1
    end

    * preset band: mid-scale estimated at 0.62 of the way up the band, near
    * where thermometer 16 sat (0.57 to 0.68) at the three corners
    let best = 1e12
    let b = 0
    while b lt 16
      let fc = fmin_b[b] + 0.62*(fmax_b[b] - fmin_b[b])
      if abs(fc - target) lt best
        let best = abs(fc - target)
        let preset = b
      end
      let b = b + 1
    end
    if preset gt 14
      let preset = 14
    end
    let j = 32
    while j lt nruns
      let rband[j] = preset
      let rtherm[j] = 16
      let rvctl[j] = 0.475*vdd_v
      let j = j + 1
    end
    let rvctl[33] = 0.25*vdd_v
    let rvctl[34] = 0.70*vdd_v
    let rband[35] = preset + 1
    let riprop[36] = 50e-6
    let rtherm[37] = 17
    let fest = fmin_b[preset] + 0.62*(fmax_b[preset] - fmin_b[preset])
  end

  * codes, each ramped over 50 ps from its last value
  let b = rband[k]
  let t = rtherm[k]
  let level[0] = vdd_v*floor(b/8)
  let level[1] = vdd_v*(floor(b/4) - 2*floor(b/8))
  let level[2] = vdd_v*(floor(b/2) - 2*floor(b/4))
  let level[3] = vdd_v*(b - 2*floor(b/2))
  let level[4] = 0
  let level[5] = 0
  let level[6] = 0
  if t gt 15
    let level[4] = vdd_v
  end
  if t gt 16
    let level[5] = vdd_v
  end
  if t gt 30
    let level[6] = vdd_v
  end
  let level[7] = rvctl[k]
  let level[8] = riprop[k]

  * settling: 0.2 ns for a band step, 0.6 ns for vctrl or iprop, 1 ns after
  * the start and 3 ns once the legs move (better than 99.9% at ss)
  let settle = 0.2e-9
  if k = 0
    let settle = 1e-9
  end
  let i = 7
  while i lt 9
    if abs(level[i] - last[i]) gt 1e-9
      let settle = 0.6e-9
    end
    let i = i + 1
  end
  let i = 4
  while i lt 7
    if abs(level[i] - last[i]) gt 1e-9
      let settle = 3e-9
    end
    let i = i + 1
  end

  let tramp = tnow + 50e-12
  let i = 0
  while i lt 9
    let lo = last[i]
    let hi = level[i]
    let last[i] = level[i]
    if i = 0
      alter @vb3[pwl] = [ 0 $&lo $&tnow $&lo $&tramp $&hi 1 $&hi ]
    end
    if i = 1
      alter @vb2[pwl] = [ 0 $&lo $&tnow $&lo $&tramp $&hi 1 $&hi ]
    end
    if i = 2
      alter @vb1[pwl] = [ 0 $&lo $&tnow $&lo $&tramp $&hi 1 $&hi ]
    end
    if i = 3
      alter @vb0[pwl] = [ 0 $&lo $&tnow $&lo $&tramp $&hi 1 $&hi ]
    end
    if i = 4
      alter @vtlow[pwl] = [ 0 $&lo $&tnow $&lo $&tramp $&hi 1 $&hi ]
    end
    if i = 5
      alter @vt16[pwl] = [ 0 $&lo $&tnow $&lo $&tramp $&hi 1 $&hi ]
    end
    if i = 6
      alter @vthigh[pwl] = [ 0 $&lo $&tnow $&lo $&tramp $&hi 1 $&hi ]
    end
    if i = 7
      alter @vctl[pwl] = [ 0 $&lo $&tnow $&lo $&tramp $&hi 1 $&hi ]
    end
    if i = 8
      alter @iprop[pwl] = [ 0 $&lo $&tnow $&lo $&tramp $&hi 1 $&hi ]
    end
    let i = i + 1
  end

  * settle, then stop on rising crossings of the I tap and time the periods
  * between them; a ring that has stopped ends the bench. The gain runs time
  * two periods, since the divider on the I tap makes odd and even periods
  * differ by about half a leg.
  let periods = 1
  if k gt 31
    let periods = 2
  end
  let tfrom  = tnow + settle
  let tlimit = tfrom + (periods + 3)/fest
  let vlo    = 0.2*vdd_v
  let vhalf  = 0.5*vdd_v
  delete all
  stop when time gt $&tfrom
  resume
  let edge = 0
  let edges = 2*(periods + 1)
  while edge lt edges
    delete all
    if edge - 2*floor(edge/2) = 0
      stop when v(xvco.tapi) lt $&vlo
    else
      stop when v(xvco.tapi) gt $&vhalf
    end
    stop when time gt $&tlimit
    resume
    let tcur = time[length(time)-1]
    if tcur ge tlimit
      echo "error: run $&k did not oscillate"
      quit 1
    end
    let edge = edge + 1
  end
  let ta = 0
  let tb = 0
  meas tran ta when v(xvco.tapi)=vhalf rise=1 td=$&tfrom
  let rb = periods + 1
  meas tran tb when v(xvco.tapi)=vhalf rise=$&rb td=$&tfrom
  if tb le ta
    echo "error: run $&k has no period"
    quit 1
  end
  let rfreq[k] = periods/(tb - ta)
  meas tran vtop_avg avg v(xvco.vtop) from=$&ta to=$&tb
  meas tran i1 avg @n.xvco.xtail.npsbase[ids] from=$&ta to=$&tb
  meas tran i2 avg @n.xvco.xtail.npss0[ids] from=$&ta to=$&tb
  meas tran i3 avg @n.xvco.xtail.npss1[ids] from=$&ta to=$&tb
  meas tran i4 avg @n.xvco.xtail.npsu1[ids] from=$&ta to=$&tb
  meas tran i5 avg @n.xvco.xtail.npsu2[ids] from=$&ta to=$&tb
  meas tran i6 avg @n.xvco.xtail.npsu3[ids] from=$&ta to=$&tb
  let rvtop[k] = vtop_avg
  let rcur[k] = abs(i1 + i2 + i3 + i4 + i5 + i6)
  let tnow = time[length(time)-1]
  let fest = rfreq[k]
  let fr = rfreq[k]/1e9
  let vt = rvtop[k]
  let cu = rcur[k]*1e6
  echo "run $&k band $&b therm $&t f_ghz $&fr vtop $&vt ring_ua $&cu"
  let k = k + 1
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

let overlap = 1e3
let b = 0
while b lt 15
  let share = (fmax_b[b] - fmin_b[b+1])/(fmax_b[b] - fmin_b[b])*100
  if share lt overlap
    let overlap = share
  end
  let b = b + 1
end

let fmin_ghz        = fmin_b[0]/1e9
let fmax_ghz        = fmax_b[15]/1e9
let overlap_pct     = overlap
let preset_band     = preset
let f_preset_ghz    = rfreq[32]/1e9
let kvv_mhz_per_v   = (rfreq[34] - rfreq[33])/(rvctl[34] - rvctl[33])/1e6
let therm_step_mhz  = (rfreq[37] - rfreq[32])/1e6
let band_step_mhz   = (rfreq[35] - rfreq[32])/1e6
let kick_mhz        = (rfreq[36] - rfreq[32])/1e6
let ring_current_ua = rcur[32]*1e6
let vtop_preset_v   = rvtop[32]

echo "fmin_ghz = $&fmin_ghz"
echo "fmax_ghz = $&fmax_ghz"
echo "overlap_pct = $&overlap_pct"
echo "preset_band = $&preset_band"
echo "f_preset_ghz = $&f_preset_ghz"
echo "kvv_mhz_per_v = $&kvv_mhz_per_v"
echo "therm_step_mhz = $&therm_step_mhz"
echo "band_step_mhz = $&band_step_mhz"
echo "kick_mhz = $&kick_mhz"
echo "ring_current_ua = $&ring_current_ua"
echo "vtop_preset_v = $&vtop_preset_v"

* ------------------------------------------------------------------------------
* Tuning curves
* ------------------------------------------------------------------------------
* One row a band: band, fmin, fmax (GHz), then vtop at both ends (V).

echo "band fmin_ghz fmax_ghz vtop_low_v vtop_high_v" > ring_tuning.dat
let b = 0
while b lt 16
  let f1 = fmin_b[b]/1e9
  let f2 = fmax_b[b]/1e9
  let v1 = rvtop[b]
  let v2 = rvtop[31-b]
  echo "$&b $&f1 $&f2 $&v1 $&v2" >> ring_tuning.dat
  let b = b + 1
end
.endc

.end

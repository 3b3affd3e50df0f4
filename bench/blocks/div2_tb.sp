* divider toggle range and reset
* ------------------------------------------------------------------------------
* div2_tb.sp: toggle range of the TSPC and static dividers
* ------------------------------------------------------------------------------
* Needs the corner header: models, .temp, vdd, rfac, cfac and cwire.

.include ../../build/cells/div2_tspc.spice
.include ../../build/cells/div2_static.spice

.param period=100p tedge=10p
.option method=trap

* At ss and -40 C the operating point of each run fails on the clock
* inverters with the divider nodes held by leakage alone. 1 Gohm to ground on
* every node, as in the ring decks, fixes it and is slow beside any period here.
.options rshunt=1e9

.subckt inv2 a y vdd vss
Np y a vdd vdd pmos_lvt l=20n nfin=2
Nn y a vss vss nmos_lvt l=20n nfin=2
.ends

vdd   vdd  0 {vdd}
vss   vss  0 0

* ------------------------------------------------------------------------------
* Clock and reset through real inverters
* ------------------------------------------------------------------------------
* The last clock inverter matches the converter's tap driver.

vclk  ck0  0 pulse(0 {vdd} 0 {tedge} {tedge} {period/2-tedge} {period})
xc1   ck0  ck1 vdd vss inv2
xc2   ck1  clk vdd vss inv2
vrst  rs0  0 pwl(0 {vdd} 0.2n {vdd} 0.21n 0)
xr1   rs0  rs1 vdd vss inv2
xr2   rs1  rst vdd vss inv2

* ------------------------------------------------------------------------------
* Divider chain, each stage loaded by the next
* ------------------------------------------------------------------------------

xd1   clk  rst q1 q1b vdd vss div2_tspc
xd2   q1   rst q2 q2b vdd vss div2_static
xd3   q2   rst q3 q3b vdd vss div2_static
cw1   clk  vss {cwire*cfac}
cw2   q1   vss {cwire*cfac}
cw3   q2   vss {cwire*cfac}
cw4   q3   vss {cwire*cfac}
* q3 stands for the PFD's fb input and the controller's feedback counter.
cq3   q3   vss {0.6f*cfac}

.control
let vsup = @vdd[dc]
let vmid = vsup/2
let freqs = vector(1)
compose freqs values 1e9 2e9 4e9 6e9 8e9 10e9 12e9 14e9 17e9 20e9 24e9 28e9 32e9 36e9 40e9
let ok_max = 0
let chain_max = 0
let n = 0
while n < length(freqs)
  let f = freqs[n]
  let per = 1/f
  let edge = per/10
  let high = per/2 - edge
  alter @vclk[pulse] = [ 0 $&vsup 0 $&edge $&edge $&high $&per ]
  let stop = 0.3e-9 + 40*per
  let step = per/60
  if step > 1e-12
    let step = 1e-12
  end
  tran $&step $&stop 0 $&step

  * an aborted run leaves the previous plot current
  let tend = time[length(time)-1]
  if tend < 0.999*stop
    echo "step f_ghz=$&f aborted at $&tend"
    break
  end
  * q1 period over eight output cycles after the first ten
  let r1 = -1
  let r2 = -1
  meas tran r1 when v(q1)=vmid rise=10
  meas tran r2 when v(q1)=vmid rise=18
  let ratio = 0
  if r1 > 0
    if r2 > r1
      let ratio = (r2-r1)/8/per
    end
  end
  meas tran qmax max v(q1) from=$&r1 to=$&r2
  meas tran qmin min v(q1) from=$&r1 to=$&r2
  let swing = (qmax-qmin)/vsup
  let fghz = f/1e9

  * whole chain: q3 period is eight input periods
  let r3 = -1
  let r4 = -1
  meas tran r3 when v(q3)=vmid rise=2
  meas tran r4 when v(q3)=vmid rise=4
  let chain = 0
  if r3 > 0
    if r4 > r3
      let chain = (r4-r3)/2/per
    end
  end
  echo "step f_ghz=$&fghz ratio=$&ratio swing=$&swing chain=$&chain"
  if abs(ratio-2) < 0.02
    if swing > 0.8
      let ok_max = fghz
    end
  end
  if abs(chain-8) < 0.08
    let chain_max = fghz
  end
  let n = n + 1
end
echo "max_toggle_ghz = $&ok_max"
let static_max = chain_max/2
echo "static_max_ghz = $&static_max"

* ------------------------------------------------------------------------------
* Reset held for 3 ns with a 4 GHz clock, then released
* ------------------------------------------------------------------------------

alter @vclk[pulse] = [ 0 $&vsup 0 25p 25p 100p 250p ]
alter @vrst[pwl] = [ 0 $&vsup 3n $&vsup 3.02n 0 ]
tran 1p 6n 0 1p
meas tran held max v(q1) from=0.5n to=3n
meas tran held2 max v(q2) from=0.5n to=3n
meas tran held3 max v(q3) from=0.5n to=3n
let reset_leak_pct = 100*max(held, max(held2, held3))/vsup
echo "reset_leak_pct = $&reset_leak_pct"
let first = -1
meas tran first when v(q1)=vmid rise=1 from=3n
let first_edge_ps = (first-3e-9)*1e12
echo "first_edge_ps = $&first_edge_ps"
.endc
.end

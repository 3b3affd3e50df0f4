* d2c output gate opened and closed at the loop's time step
* ------------------------------------------------------------------------------
* d2c_gate_tb.sp: output gate opening and closing while the clock runs
* ------------------------------------------------------------------------------
* Needs the corner header: models, .temp, vdd, rfac, cfac and cwire.

.include ../../build/cells/d2c.spice
.include ../../build/cells/div2_tspc.spice

.param period=312.5p vtop=0.50 cring=2.2f tedge=20p cload=2f
.param gate_start=4n gate_period={4.125*period}
.option method=trap

* ------------------------------------------------------------------------------
* Ring stand-in, as in d2c_tb
* ------------------------------------------------------------------------------

.subckt stand_in in out vdd vtop vss
Nap mid in vdd vdd pmos_lvt l=20n nfin=2
Nan mid in vss vss nmos_lvt l=20n nfin=2
Nbp out mid vtop vtop pmos_lvt l=20n nfin=2
Nbn out mid vss vss nmos_lvt l=20n nfin=2
Cmid mid vss {cwire*cfac}
.ends

vdd   vdd  0 {vdd}
vss   vss  0 0
vtop  vtop 0 {vtop}
vphp  php  0 pulse(0 {vdd} 0 {tedge} {tedge} {period/2-tedge} {period})
vphn  phn  0 pulse({vdd} 0 0 {tedge} {tedge} {period/2-tedge} {period})
xsp   php  inp vdd vtop vss stand_in
xsn   phn  inn vdd vtop vss stand_in
cinp  inp  vss {cring*cfac}
cinn  inn  vss {cring*cfac}

* ------------------------------------------------------------------------------
* Enable, opened and closed eight times
* ------------------------------------------------------------------------------
* The gate opens at 4 ns, once the input bias has settled, and each opening
* and closing lands an eighth of a clock period later in the cycle than the
* one before. The enable comes as in the loop, with the 30 ps edges of the
* controller's bridge, here through 2 kOhm of driver resistance.

ven   enr  0 pulse(0 {vdd} {gate_start} 30p 30p {gate_period/2-30p} {gate_period})
ren   enr  en  {2k*rfac}
cwen  en   vss {cwire*cfac}

* ------------------------------------------------------------------------------
* Converter and its loads
* ------------------------------------------------------------------------------

* The divider on the tap is held in reset, as in d2c_mismatch_tb. It loads
* the tap with its clock inputs, but its own dynamic nodes, which stop the
* transient at this step when they switch, stay still.
xdut  inp inn tap out en vdd vss d2c
xdiv  tap vdd q qb vdd vss div2_tspc
cwq   q   vss {cwire*cfac}
cwqb  qb  vss {cwire*cfac}
cout  out vss {cload*cfac}
cwo   out vss {cwire*cfac}
cwt   tap vss {cwire*cfac}

* The loop bench's 6 ps step, with no shunt capacitance, so the bench fails
* where the loop would. At ff (told apart by its supply) the step is 3 ps,
* because there a converter edge ends within one 6 ps step, the first Newton
* solve over it runs away in the kit's BSIM-CMG (no voltage limiting) and
* ngspice retries from the diverged iterate. The start is from zero (uic),
* as in d2c_tb.
.param tmax = {vdd > 0.72 ? 3p : 6p}
.tran {tmax} 15n 0 {tmax} uic

.control
run
let vmid = @vdd[dc]/2
let failed = 0

* ------------------------------------------------------------------------------
* Clock period from the ungated tap
* ------------------------------------------------------------------------------

let t1 = -1
let t31 = -1
meas tran t1 when v(tap)=vmid rise=1 from=3n
meas tran t31 when v(tap)=vmid rise=31 from=3n
if t31 <= t1
  echo "d2c_gate_tb: tap stopped before 31 rising edges"
  let failed = 1
end
let tclk = (t31 - t1)/30
let f_ghz = 1e-9/tclk
echo "tap_frequency_ghz = $&f_ghz"

* widest tap period against the mean, across every gating event
let k = 1
let tap_worst = 0
while k < 31
  let ra = -1
  let rb = -1
  meas tran ra when v(tap)=vmid rise=$&k from=3n
  let kn = k + 1
  meas tran rb when v(tap)=vmid rise=$&kn from=3n
  if (rb - ra)/tclk > tap_worst
    let tap_worst = (rb - ra)/tclk
  end
  let k = k + 1
end
let tap_worst_pct = 100*tap_worst
echo "tap_longest_period_pct = $&tap_worst_pct"

* ------------------------------------------------------------------------------
* Every out pulse as a share of the clock period
* ------------------------------------------------------------------------------

let k = 1
let narrowest = 1
let widest = 0
let pulses = 0
while k < 100
  let rk = -1
  meas tran rk when v(out)=vmid rise=$&k from=3n
  if rk < 0
    break
  end
  let fk = -1
  meas tran fk when v(out)=vmid fall=1 from=$&rk
  if fk > rk
    let width = (fk - rk)/tclk
    let pulses = pulses + 1
    if width < narrowest
      let narrowest = width
    end
    if width > widest
      let widest = width
    end
  end
  let k = k + 1
end
let min_pulse_pct = 100*narrowest
let max_pulse_pct = 100*widest
echo "pulses_counted = $&pulses"
echo "min_pulse_pct = $&min_pulse_pct"
echo "max_pulse_pct = $&max_pulse_pct"

* ------------------------------------------------------------------------------
* out held low while the gate is closed
* ------------------------------------------------------------------------------
* From a period and a quarter after each closing, which covers the retiming
* to the next clock edge, to the next opening.

let k = 0
let leak = 0
let windows = 0
while k < 8
  let closed_at = 4e-9 + (k + 0.5)*4.125*tclk
  let opens_at = 4e-9 + (k + 1)*4.125*tclk
  let from_t = closed_at + 1.25*tclk
  let peak = -1
  meas tran peak max v(out) from=$&from_t to=$&opens_at
  if peak < -0.5
    echo "d2c_gate_tb: no closed window $&k"
    let failed = 1
  end
  if peak > leak
    let leak = peak
  end
  let windows = windows + 1
  let k = k + 1
end
let closed_out_max_mv = 1000*leak
echo "closed_windows = $&windows"
echo "closed_out_max_mv = $&closed_out_max_mv"

* ------------------------------------------------------------------------------
* No partial pulse
* ------------------------------------------------------------------------------
* Every rise of out through a tenth of the supply must go on through the
* middle and nine tenths.

let rises = vector(3)
let j = 0
while j < 3
  let level = (0.1 + 0.4*j)*@vdd[dc]
  let k = 1
  while k < 100
    let rk = -1
    meas tran rk when v(out)=$&level rise=$&k from=3n
    if rk < 0
      break
    end
    let k = k + 1
  end
  let rises[j] = k - 1
  let j = j + 1
end
let partial_pulses = abs(rises[0] - rises[1]) + abs(rises[1] - rises[2])
echo "partial_pulses = $&partial_pulses"

if failed > 0
  echo "d2c_gate_tb: measurement failed"
end
.endc
.end

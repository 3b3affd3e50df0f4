* d2c gated outputs' share of the oscillator power at 3.2 GHz
* ------------------------------------------------------------------------------
* d2c_power_tb.sp: oscillator supply power, output gate closed and open
* ------------------------------------------------------------------------------
* Needs the corner header: models, .temp, vdd, rfac, cfac and cwire.

.include ../../build/cells/ring_stage.spice
.include ../../build/cells/ring_tail.spice
.include ../../build/cells/bias_cgm.spice
.include ../../build/cells/d2c.spice
.include ../../build/cells/div2_tspc.spice
.include ../../spice/vco.sp

.option method=trap rshunt=1e9

* ------------------------------------------------------------------------------
* Supplies and codes
* ------------------------------------------------------------------------------
* The oscillator draws from vdd alone, its bias from the bench supply. Band 4
* and thermometer 20 put the ring near 3.2 GHz at tt with vctrl mid-window.

vsupply vdd    0 {vdd}
vbench  vbench 0 {vdd}
ven     en     0 pwl(0 0 20p {vdd})
vrst    rst    0 pwl(0 {vdd} 0.3n {vdd} 0.35n 0)
vramp   ramp   0 0
vhigh   high   0 {vdd}
vlow    low    0 0
vctl    vset   0 {0.475*vdd}
rctl    vset   vctrl {2k*rfac}
cctl    vctrl  0 {50f*cfac}
iprop   iprop  0 0

xbias vbench 0 vbench nbias pbias bias_cgm
cnb   nbias  0 {cwire*cfac}

xvco vdd 0 en oen low high low low
+ low low low low low low low low low low low
+ high high high high high high high high high high
+ high high high high high high high high high high
+ ramp 0 vbench vctrl iprop pbias rst clki clkq clkdiv2 vco

* ------------------------------------------------------------------------------
* Gate and clock loads
* ------------------------------------------------------------------------------
* The gate opens at 6 ns, through 2 kOhm as from the controller's driver.

vgate  gate 0 pwl(0 0 6n 0 6.03n {vdd})
rgate  gate oen {2k*rfac}
cwoen  oen   0 {cwire*cfac}
cli    clki  0 {2f*cfac}
clq    clkq  0 {2f*cfac}
cwi    clki  0 {cwire*cfac}
cwq    clkq  0 {cwire*cfac}
cwd    clkdiv2 0 {cwire*cfac}

.tran 6p 10n 0 6p

.control
run
let vsup = @vsupply[dc]
let failed = 0

* ------------------------------------------------------------------------------
* Eight periods with the gate closed, then eight with it open
* ------------------------------------------------------------------------------
* The closed window starts at the first rise of the I tap after 3 ns, once
* the converters' input bias has settled, and the open one after 7 ns.

let ta = -1
let tb = -1
let tc = -1
let td = -1
meas tran ta when v(xvco.tapi)=vsup/2 rise=1 from=3n
meas tran tb when v(xvco.tapi)=vsup/2 rise=9 from=3n
meas tran tc when v(xvco.tapi)=vsup/2 rise=1 from=7n
meas tran td when v(xvco.tapi)=vsup/2 rise=9 from=7n
if ta < 0 or tb <= ta or tc <= tb or td <= tc
  echo "d2c_power_tb: the I tap stopped"
  let failed = 1
end
let f_ghz = 8e-9/(td - tc)
echo "frequency_ghz = $&f_ghz"

let i_closed = 1
let i_open = 1
meas tran i_closed avg i(vsupply) from=$&ta to=$&tb
meas tran i_open avg i(vsupply) from=$&tc to=$&td
if i_closed > 0 or i_open > 0
  echo "d2c_power_tb: supply current not measured"
  let failed = 1
end
let closed_mw = -1e3*vsup*i_closed
let open_mw = -1e3*vsup*i_open
let gated_mw = open_mw - closed_mw
echo "closed_mw = $&closed_mw"
echo "open_mw = $&open_mw"
echo "gated_outputs_mw = $&gated_mw"

* clki must run in the open window
let ra = -1
meas tran ra when v(clki)=vsup/2 rise=8 from=$&tc
if ra < 0 or ra > td
  echo "d2c_power_tb: clki does not run with the gate open"
  let failed = 1
end

if failed > 0
  echo "d2c_power_tb: measurement failed"
end
.endc
.end

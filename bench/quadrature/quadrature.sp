quadrature bench: oscillator, converters and their loads at 3.2 GHz
* ------------------------------------------------------------------------------
* quadrature.sp: oscillator, converters and loads at 3.2 GHz
* ------------------------------------------------------------------------------
* run.py writes one copy of this deck for each run, with the lines marked by
* @ filled in: the corner's includes, the run's parameters, the codes, the
* initial conditions and the control section.

.include @HEADER@
.param cwire=0.15f
.include @NETLIST@
.include @ROOT@/spice/vco.sp
@PARAMS@

* Standby leaves ring and stack nodes held by leakage alone, as in the ring
* bench, so 1 Gohm to ground lets the operating point converge.
.options rshunt=1e9

* ------------------------------------------------------------------------------
* Supplies, enables and codes
* ------------------------------------------------------------------------------
* A run from standby has en_start and rst_start at 0 and vdd. A run restarted
* from a saved state has them at vdd and 0, with the nodes set by .ic.

vsupply vdd  0 {vdd}
ven     en   0 pwl(0 {en_start} 20p {vdd})
vrst    rst  0 pwl(0 {rst_start} 0.3n {rst_start} 0.35n 0)
vgate   gate 0 {vdd}
rgate   gate oen {2k*rfac}
vramp   ramp 0 0
vhigh   high 0 {vdd}
vlow    low  0 0

* vctrl through a resistor and a small share of the loop capacitor
vctl    vset  0 pwl(0 {vctrl_first} {vctrl_step} {vctrl_first} {vctrl_step+50p} {vctrl_second})
rctl    vset  vctrl {2k*rfac}
cctl    vctrl 0 {50f*cfac}
iprop   iprop 0 0

* ------------------------------------------------------------------------------
* Bias and oscillator
* ------------------------------------------------------------------------------

xbias vdd 0 vdd nbias pbias bias_cgm

xvco vdd 0 en oen @CODES@
+ ramp 0 vdd vctrl iprop pbias rst clki clkq clkdiv2 vco

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------
* clki and clkq drive 2 fF each, as the dummy outputs inside vco do, and the
* first divider's output drives the inverter that pll_core puts after it.

cli    clki     0 {2f*cfac}
clq    clkq     0 {2f*cfac}
Ndivn  clkdiv2b clkdiv2 0   0   nmos_lvt l=20n nfin=2
Ndivp  clkdiv2b clkdiv2 vdd vdd pmos_lvt l=20n nfin=3

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

cw1   en       0 {cwire*cfac}
cw2   oen      0 {cwire*cfac}
cw3   rst      0 {cwire*cfac}
cw4   vctrl    0 {cwire*cfac}
cw5   iprop    0 {cwire*cfac}
cw6   nbias    0 {cwire*cfac}
cw7   pbias    0 {cwire*cfac}
cw8   clki     0 {cwire*cfac}
cw9   clkq     0 {cwire*cfac}
cw10  clkdiv2  0 {cwire*cfac}
cw11  clkdiv2b 0 {cwire*cfac}

@INITIAL@

.control
@CONTROL@
.endc
.end

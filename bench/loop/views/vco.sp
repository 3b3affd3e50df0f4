* ------------------------------------------------------------------------------
* vco.sp: behavioural view of the oscillator and first divider
* ------------------------------------------------------------------------------
* The frequency in GHz follows the codes, vctrl and the current drawn out of
* iprop, with the gains of the ring bench (parameters vco_*).

.subckt vco vdd vss en oen band[3] band[2] band[1] band[0]
+ therm[30] therm[29] therm[28] therm[27] therm[26] therm[25] therm[24]
+ therm[23] therm[22] therm[21] therm[20] therm[19] therm[18] therm[17]
+ therm[16] therm[15] therm[14] therm[13] therm[12] therm[11] therm[10] therm[9]
+ therm[8] therm[7] therm[6] therm[5] therm[4] therm[3] therm[2] therm[1]
+ therm[0]
+ ramp fast ref_en vctrl iprop pbias rst clki clkq clkdiv2

* Proportional input held at the diode's 0.33 V
vdiode     vdd iprop {vdd - 0.33}

* Inputs through RC isolation
* A B-source that reads a node driven by a dac_bridge directly collapses the
* time step at the bridge's edges.
rband3       band[3] band3 1k
cband3       band3 vss 20f
rband2       band[2] band2 1k
cband2       band2 vss 20f
rband1       band[1] band1 1k
cband1       band1 vss 20f
rband0       band[0] band0 1k
cband0       band0 vss 20f
rtherm30      therm[30] therm30 1k
ctherm30      therm30 vss 20f
rtherm29      therm[29] therm29 1k
ctherm29      therm29 vss 20f
rtherm28      therm[28] therm28 1k
ctherm28      therm28 vss 20f
rtherm27      therm[27] therm27 1k
ctherm27      therm27 vss 20f
rtherm26      therm[26] therm26 1k
ctherm26      therm26 vss 20f
rtherm25      therm[25] therm25 1k
ctherm25      therm25 vss 20f
rtherm24      therm[24] therm24 1k
ctherm24      therm24 vss 20f
rtherm23      therm[23] therm23 1k
ctherm23      therm23 vss 20f
rtherm22      therm[22] therm22 1k
ctherm22      therm22 vss 20f
rtherm21      therm[21] therm21 1k
ctherm21      therm21 vss 20f
rtherm20      therm[20] therm20 1k
ctherm20      therm20 vss 20f
rtherm19      therm[19] therm19 1k
ctherm19      therm19 vss 20f
rtherm18      therm[18] therm18 1k
ctherm18      therm18 vss 20f
rtherm17      therm[17] therm17 1k
ctherm17      therm17 vss 20f
rtherm16      therm[16] therm16 1k
ctherm16      therm16 vss 20f
rtherm15      therm[15] therm15 1k
ctherm15      therm15 vss 20f
rtherm14      therm[14] therm14 1k
ctherm14      therm14 vss 20f
rtherm13      therm[13] therm13 1k
ctherm13      therm13 vss 20f
rtherm12      therm[12] therm12 1k
ctherm12      therm12 vss 20f
rtherm11      therm[11] therm11 1k
ctherm11      therm11 vss 20f
rtherm10      therm[10] therm10 1k
ctherm10      therm10 vss 20f
rtherm9       therm[9] therm9 1k
ctherm9       therm9 vss 20f
rtherm8       therm[8] therm8 1k
ctherm8       therm8 vss 20f
rtherm7       therm[7] therm7 1k
ctherm7       therm7 vss 20f
rtherm6       therm[6] therm6 1k
ctherm6       therm6 vss 20f
rtherm5       therm[5] therm5 1k
ctherm5       therm5 vss 20f
rtherm4       therm[4] therm4 1k
ctherm4       therm4 vss 20f
rtherm3       therm[3] therm3 1k
ctherm3       therm3 vss 20f
rtherm2       therm[2] therm2 1k
ctherm2       therm2 vss 20f
rtherm1       therm[1] therm1 1k
ctherm1       therm1 vss 20f
rtherm0       therm[0] therm0 1k
ctherm0       therm0 vss 20f
renable    en enable 1k
cenable    enable vss 20f

* Codes
.func level(x) {0.5*(1 + tanh((x - 0.5*vdd)/100m))}
bband      nband vss V = 8*level(v(band3)) + 4*level(v(band2))
+                      + 2*level(v(band1)) + level(v(band0))
btherm     ntherm vss V =
+   level(v(therm0)) + level(v(therm1)) + level(v(therm2)) + level(v(therm3))
+  + level(v(therm4)) + level(v(therm5)) + level(v(therm6)) + level(v(therm7))
+  + level(v(therm8)) + level(v(therm9)) + level(v(therm10)) + level(v(therm11))
+  + level(v(therm12)) + level(v(therm13)) + level(v(therm14))
+  + level(v(therm15)) + level(v(therm16)) + level(v(therm17))
+  + level(v(therm18)) + level(v(therm19)) + level(v(therm20))
+  + level(v(therm21)) + level(v(therm22)) + level(v(therm23))
+  + level(v(therm24)) + level(v(therm25)) + level(v(therm26))
+  + level(v(therm27)) + level(v(therm28)) + level(v(therm29))
+  + level(v(therm30))

* Frequency in GHz
bfreq      fghz vss V = max(0.1, {vco_f0} + {vco_band}*(v(nband) - {vco_band0})
+                     + {vco_step}*(v(ntherm) - 16) + {vco_kvv}*(v(vctrl) - {vco_v0})
+                     + {vco_kick}*i(vdiode)/50u)

* Quadrature oscillator
* An event-driven d_osc here collapses the time step next to d_cosim's
* events, so the ring is a pair of integrators with amplitude control. It
* rests at x = 1 while en is low.
bx         vss x I = 1p*level(v(enable))*(-2*pi*1e9*v(fghz)*v(y) + 1e9*v(x)*(1 - v(x)^2 - v(y)^2))
+                  + 1m*(1 - level(v(enable)))*(1 - v(x))
by         vss y I = 1p*level(v(enable))*(2*pi*1e9*v(fghz)*v(x) + 1e9*v(y)*(1 - v(x)^2 - v(y)^2))
+                  - 1m*(1 - level(v(enable)))*v(y)
cx         x vss 1p
cy         y vss 1p

* Outputs
* The view leaves its outputs ungated, because the closed loop does not use
* them and a gate read from the controller's bridge stalls the time step.
bclki      clki vss V = vdd*0.5*(1 + tanh(20*v(y)))
bclkq      clkq vss V = vdd*0.5*(1 - tanh(20*v(x)))

* First divider, clocked from the ungated phase
btapi      tapi vss V = vdd*0.5*(1 + tanh(20*v(y)))
asense     [tapi rst] [dring drst] vco_adc
.model vco_adc adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p)
anul       dnul vco_one
.model vco_one d_pullup
aflop      ddivb dring ~dnul drst ddiv ddivb vco_dff
.model vco_dff d_dff(clk_delay=15p reset_delay=10p rise_delay=1p fall_delay=1p)
aout       [ddiv] [clkdiv2] vco_dac
.model vco_dac dac_bridge(out_low=0 out_high={vdd} t_rise=15p t_fall=15p)
.ends vco

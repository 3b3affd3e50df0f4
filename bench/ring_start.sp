ring start-up from latched and from discharged nodes
* ------------------------------------------------------------------------------
* ring_start.sp: ring restart from latched and from discharged nodes
* ------------------------------------------------------------------------------
* Run outside signoff, from a folder whose .spiceinit loads the BSIM-CMG OSDI
* model with one thread: ngspice -b bench/ring_start.sp (paths are relative to
* this file).

.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.temp 25
.param vdd=0.70 rfac=1.0 cfac=1.0 cwire=0.15f

* Standby leaves ring and stack nodes held by leakage alone. At -40 C the
* operating point fails with 1 Tohm to ground and 100 Gohm, and converges with
* 10 Gohm, which is used at every corner. The ramp filter of ring_tail stays
* bypassed with ramp low, so the shunt loads no high-resistance node here.
.options rshunt=1e10

.include ../build/cells/bias_cgm.spice
.include ../build/cells/ring_stage.spice
.include ../build/cells/ring_tail.spice
.include ../build/cells/d2c.spice
.include ../build/cells/div2_tspc.spice
.include ../spice/vco.sp

* ------------------------------------------------------------------------------
* Bench
* ------------------------------------------------------------------------------
* Band 5, thermometer 16, vctrl at vmid: 3.3 GHz at tt.

vsupply vdd   0 {vdd}
vbias   benable 0 {vdd}
* en: latched from the start, a short standby, then a long one
ven     en    0 pwl(0 {vdd} 2n {vdd} 2.05n 0 3.2n 0 3.25n {vdd} 7n {vdd} 7.05n 0 13n 0 13.05n {vdd})
voen    oen   0 {vdd}
vrst    rst   0 pwl(0 {vdd} 0.2n {vdd} 0.25n 0)
vramp   ramp  0 0
vhi     one   0 {vdd}
vctl    vset  0 {0.475*vdd}
rctl    vset  vctrl 2k
cctl    vctrl 0 50f

xbias vdd 0 benable nbias pbias bias_cgm
cnb   nbias 0 {cwire*cfac}

xvco vdd 0 en oen 0 one 0 one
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

* The ring starts in the equal-output state: each stage's two outputs alike and
* alternate stages opposite, with en high and the hold released. .ic holds the
* ring nodes there for the operating point only.
.ic v(xvco.p1)=0 v(xvco.n1)=0 v(xvco.p2)=0.39 v(xvco.n2)=0.39
+ v(xvco.p3)=0 v(xvco.n3)=0 v(xvco.p4)=0.39 v(xvco.n4)=0.39

.control
set noaskquit
save v(xvco.tapi) v(xvco.p1) v(xvco.n1) v(xvco.p2) v(xvco.n2) v(xvco.vtop) v(en)
tran 2p 19n 0 2p

* ------------------------------------------------------------------------------
* Latched state, 0 to 2 ns
* ------------------------------------------------------------------------------

meas tran latched_p1_v find v(xvco.p1) at=1.8n
meas tran latched_n1_v find v(xvco.n1) at=1.8n
meas tran latched_p2_v find v(xvco.p2) at=1.8n
meas tran latched_n2_v find v(xvco.n2) at=1.8n
meas tran tap_low min v(xvco.tapi) from=0.3n to=2n
meas tran tap_high max v(xvco.tapi) from=0.3n to=2n
let latched_tap_swing_v = tap_high - tap_low

* ------------------------------------------------------------------------------
* Restart from the latched nodes: en low 2.05 to 3.2 ns
* ------------------------------------------------------------------------------

meas tran vtop_short_v find v(xvco.vtop) at=3.2n
meas tran t3 when v(xvco.tapi)=0.35 rise=3 td=3.25n
meas tran ta when v(xvco.tapi)=0.35 rise=4 td=3.25n
meas tran tb when v(xvco.tapi)=0.35 rise=8 td=3.25n
meas tran swing_latched_v pp v(xvco.p1) from=ta to=tb
let third_edge_latched_ns = t3*1e9 - 3.25
let f_latched_ghz = 4/(tb - ta)/1e9

* ------------------------------------------------------------------------------
* Restart from discharged nodes: en low 7.05 to 13 ns
* ------------------------------------------------------------------------------

meas tran vtop_long_v find v(xvco.vtop) at=13n
meas tran p1_long_v find v(xvco.p1) at=13n
meas tran n1_long_v find v(xvco.n1) at=13n
meas tran p2_long_v find v(xvco.p2) at=13n
meas tran t4 when v(xvco.tapi)=0.35 rise=3 td=13.05n
meas tran tc when v(xvco.tapi)=0.35 rise=4 td=13.05n
meas tran td when v(xvco.tapi)=0.35 rise=8 td=13.05n
meas tran swing_discharged_v pp v(xvco.p1) from=tc to=td
let slope = deriv(v(xvco.p1))
meas tran slope_max max slope from=tc to=td
let third_edge_discharged_ns = t4*1e9 - 13.05
let f_discharged_ghz = 4/(td - tc)/1e9
let edge_mv_per_ps = slope_max*1e-9

echo "latched_p1_v = $&latched_p1_v"
echo "latched_n1_v = $&latched_n1_v"
echo "latched_p2_v = $&latched_p2_v"
echo "latched_n2_v = $&latched_n2_v"
echo "latched_tap_swing_v = $&latched_tap_swing_v"
echo "vtop_short_v = $&vtop_short_v"
echo "third_edge_latched_ns = $&third_edge_latched_ns"
echo "f_latched_ghz = $&f_latched_ghz"
echo "swing_latched_v = $&swing_latched_v"
echo "vtop_long_v = $&vtop_long_v"
echo "ring_nodes_long_v = $&p1_long_v $&n1_long_v $&p2_long_v"
echo "third_edge_discharged_ns = $&third_edge_discharged_ns"
echo "f_discharged_ghz = $&f_discharged_ghz"
echo "swing_discharged_v = $&swing_discharged_v"
echo "edge_mv_per_ps = $&edge_mv_per_ps"
.endc

.end

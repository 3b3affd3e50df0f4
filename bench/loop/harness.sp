* ------------------------------------------------------------------------------
* harness.sp: closed-loop sources, controller and probes
* ------------------------------------------------------------------------------
* Shared by the loop bench and its behavioural deck. The including deck
* provides vco and pll_core (transistors or behavioural views), the models and
* the parameters vdd, rfac, cfac; build/rtl/ctrl_cosim.vvp must exist.

.param cwire   = 0.15f
.param fref    = 400e6
.param tref    = {1/fref}
.param tstop   = 300n
.param tstep   = 6p

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
* The IP draws from vdd alone, so i(vdd) is its power; bench drivers have
* their own supply.

vdd        vdd      0  {vdd}
vbench     vbench   0  {vdd}

* The bias is taken as running when the run starts, since its own start-up
* (over 100 ns) is judged by the bias bench and would only lengthen this run.
vbiason    bias_on  0  {vdd}

* ------------------------------------------------------------------------------
* Reference
* ------------------------------------------------------------------------------
* ref_driver comes from the including deck: two real inverters on
* transistors, or a resistor on behavioural views.

vrefsrc    refsrc   0  pulse(0 {vdd} 200p 20p 20p {tref/2-20p} {tref})
xrefdrv    refsrc   ref   vbench 0 ref_driver

* ------------------------------------------------------------------------------
* Controller in co-simulation
* ------------------------------------------------------------------------------
* rst_n rises before the first reference edge; the wrapper resets itself at
* 1 ps because d_cosim drives every input low at time zero.

vrstn      rstn     0  pwl(0 0 50p 0 70p {vdd})
asense     [ref fb rstn above below inside] [dref dfb drstn dabove dbelow dinside] ctrl_adc
.model ctrl_adc adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p)

actrl      [dref dfb drstn dabove dbelow dinside]
+ [dband3 dband2 dband1 dband0 dtherm30 dtherm29 dtherm28 dtherm27 dtherm26
+ dtherm25 dtherm24 dtherm23 dtherm22 dtherm21 dtherm20 dtherm19 dtherm18
+ dtherm17 dtherm16 dtherm15 dtherm14 dtherm13 dtherm12 dtherm11 dtherm10
+ dtherm9 dtherm8 dtherm7 dtherm6 dtherm5 dtherm4 dtherm3 dtherm2 dtherm1
+ dtherm0 dpump2 dpump1 dpump0 dramp dlocked douten dpfdrst dpumpen dpark
+ dcalfail doscen dbiasen dfast drefen dreflost] ctrl
.model ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/ctrl_cosim.vvp"] delay=1p

* bias_en, ref_en and ref_lost are recorded only, since the bench holds the
* bias and the tail's reference on.
adrive
+ [dband3 dband2 dband1 dband0 dtherm30 dtherm29 dtherm28 dtherm27 dtherm26
+ dtherm25 dtherm24 dtherm23 dtherm22 dtherm21 dtherm20 dtherm19 dtherm18
+ dtherm17 dtherm16 dtherm15 dtherm14 dtherm13 dtherm12 dtherm11 dtherm10
+ dtherm9 dtherm8 dtherm7 dtherm6 dtherm5 dtherm4 dtherm3 dtherm2 dtherm1
+ dtherm0 dpump2 dpump1 dpump0 dramp dlocked douten dpfdrst dpumpen dpark
+ dcalfail doscen dbiasen dfast drefen dreflost]
+ [band3 band2 band1 band0 therm30 therm29 therm28 therm27
+ therm26 therm25 therm24 therm23 therm22 therm21 therm20
+ therm19 therm18 therm17 therm16 therm15 therm14 therm13
+ therm12 therm11 therm10 therm9 therm8 therm7 therm6 therm5
+ therm4 therm3 therm2 therm1 therm0 pump2 pump1 pump0 ramp
+ locked out_en pfd_rst pump_en park cal_fail osc_en bias_en fast ref_en
+ ref_lost] ctrl_dac
.model ctrl_dac dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=30p t_fall=30p)

* ------------------------------------------------------------------------------
* Loop
* ------------------------------------------------------------------------------

xcore      vdd 0 ref divclk pfd_rst pump_en park bias_on pump2 pump1 pump0
+ vctrl iprop pbias above below inside fb pll_core

xvco       vdd 0 osc_en out_en band3 band2 band1 band0
+ therm30 therm29 therm28 therm27 therm26 therm25 therm24 therm23
+ therm22 therm21 therm20 therm19 therm18 therm17 therm16 therm15
+ therm14 therm13 therm12 therm11 therm10 therm9 therm8 therm7
+ therm6 therm5 therm4 therm3 therm2 therm1 therm0
+ ramp fast bias_on vctrl iprop pbias pfd_rst clki clkq divclk vco

* User clock loads
cloadi     clki     0  {2f*cfac}
cloadq     clkq     0  {2f*cfac}

* ------------------------------------------------------------------------------
* Wire loads of the top-level nets
* ------------------------------------------------------------------------------

cw1        ref      0  {cwire*cfac}
cw3        divclk   0  {cwire*cfac}
cw4        vctrl    0  {cwire*cfac}
cw5        iprop    0  {cwire*cfac}
cw6        pbias    0  {cwire*cfac}
cw7        above    0  {cwire*cfac}
cw8        below    0  {cwire*cfac}
cw9        inside   0  {cwire*cfac}
cw10       fb       0  {cwire*cfac}
cw11       clki     0  {cwire*cfac}
cw12       clkq     0  {cwire*cfac}
cw13       out_en   0  {cwire*cfac}

* ------------------------------------------------------------------------------
* Start
* ------------------------------------------------------------------------------
* The loop bench solves the operating point of each deck at its corner and
* start codes, with the controller's outputs held at their start levels and
* vctrl 15 mV above vhigh, and appends an .ic for every node that holds
* charge longer than the run (bench/model/start_state.py). vctrl then starts
* above vhigh, so the first comparator decision steps the thermometer.

* With uic a capacitor to a supply starts from the supply's .ic, which is
* 0 V unless given here.
.ic v(vdd)={vdd} v(vbench)={vdd} v(bias_on)={vdd}

* The comparators' plate nodes need cshunt: without it the time step
* collapses at a decision within the first 10 ns.
.options method=trap cshunt=1e-17
.tran {tstep} {tstop} 0 {tstep} uic

.control
save v(ref) v(fb) v(xvco.tapi) v(clki) v(clkq) v(out_en) v(vctrl) v(vdd) i(vdd)
+ v(therm0) v(therm1) v(therm2) v(therm3) v(therm4) v(therm5)
+ v(therm6) v(therm7) v(therm8) v(therm9) v(therm10) v(therm11)
+ v(therm12) v(therm13) v(therm14) v(therm15) v(therm16) v(therm17)
+ v(therm18) v(therm19) v(therm20) v(therm21) v(therm22) v(therm23)
+ v(therm24) v(therm25) v(therm26) v(therm27) v(therm28) v(therm29)
+ v(therm30) v(locked) v(above) v(below) v(inside)
run
set wr_singlescale
set wr_vecnames
wrdata loop.dat v(ref) v(fb) v(xvco.tapi) v(clki) v(clkq) v(out_en) v(vctrl) v(vdd) i(vdd)
+ v(therm0) v(therm1) v(therm2) v(therm3) v(therm4) v(therm5)
+ v(therm6) v(therm7) v(therm8) v(therm9) v(therm10) v(therm11)
+ v(therm12) v(therm13) v(therm14) v(therm15) v(therm16) v(therm17)
+ v(therm18) v(therm19) v(therm20) v(therm21) v(therm22) v(therm23)
+ v(therm24) v(therm25) v(therm26) v(therm27) v(therm28) v(therm29)
+ v(therm30) v(locked) v(above) v(below) v(inside)
rusage totcputime
.endc

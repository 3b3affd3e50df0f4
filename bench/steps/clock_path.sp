* ------------------------------------------------------------------------------
* clock_path.sp: oscillator, converters, dividers and loads for the steps bench
* ------------------------------------------------------------------------------
* The including deck provides the models, vdd, rfac, cfac and cwire, the cell
* netlists and vco, and drives or ties every control line: osc_en, out_en,
* band3 to band0, therm30 to therm0, ramp and pfd_rst.

* Standby leaves ring and stack nodes held by leakage alone, which at -40 C is
* too little for the operating point to converge, as in the ring bench.
.options rshunt=1e9

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
* The bias stays on in standby, so it runs from the operating point.

vdd        vdd      0  {vdd}
vbench     vbench   0  {vdd}
vbiason    bias_on  0  {vdd}

xbias      vdd 0 bias_on nbias pbias bias_cgm

* vctrl held at vmid, as the loop capacitor holds it through a code step
vctl       vset     0      {0.475*vdd}
rctl       vset     vctrl  2k
cctl       vctrl    0      {50f*cfac}

* ------------------------------------------------------------------------------
* Oscillator
* ------------------------------------------------------------------------------

xvco       vdd 0 osc_en out_en band3 band2 band1 band0
+ therm30 therm29 therm28 therm27 therm26 therm25 therm24 therm23
+ therm22 therm21 therm20 therm19 therm18 therm17 therm16 therm15
+ therm14 therm13 therm12 therm11 therm10 therm9 therm8 therm7
+ therm6 therm5 therm4 therm3 therm2 therm1 therm0
+ ramp 0 bias_on vctrl iprop pbias pfd_rst clki clkq clkdiv2 vco

* User clock loads, as in the loop bench
cloadi     clki     0  {2f*cfac}
cloadq     clkq     0  {2f*cfac}

* ------------------------------------------------------------------------------
* Divider, last two stages, as in pll_core
* ------------------------------------------------------------------------------

Ndivinvn   divclkb clkdiv2 0 0 nmos_lvt l=20n nfin=2
Ndivinvp   divclkb clkdiv2 vdd vdd pmos_lvt l=20n nfin=3
xdiv4      divclkb pfd_rst div4 div4b vdd 0 div2_static
xdiv8      div4b pfd_rst fb fbb vdd 0 div2_static

* PFD input
Nfbn       fbload fb 0 0 nmos_lvt l=20n nfin=2
Nfbp       fbload fb vdd vdd pmos_lvt l=20n nfin=2

* ------------------------------------------------------------------------------
* Control line driver
* ------------------------------------------------------------------------------
* Two inverters on the bench supply, as a register output of the controller.

.subckt line_driver in out supply ground
Nn1        middle in ground ground nmos_lvt l=20n nfin=2
Np1        middle in supply supply pmos_lvt l=20n nfin=2
Nn2        out middle ground ground nmos_lvt l=20n nfin=2
Np2        out middle supply supply pmos_lvt l=20n nfin=2
cw         middle ground {cwire*cfac}
.ends line_driver

* ------------------------------------------------------------------------------
* Wire loads of the bench nets
* ------------------------------------------------------------------------------

cw1        clki      0  {cwire*cfac}
cw2        clkq      0  {cwire*cfac}
cw3        clkdiv2   0  {cwire*cfac}
cw4        divclkb   0  {cwire*cfac}
cw5        div4      0  {cwire*cfac}
cw6        div4b     0  {cwire*cfac}
cw7        fb        0  {cwire*cfac}
cw8        fbb       0  {cwire*cfac}
cw9        fbload    0  {cwire*cfac}
cw10       vctrl     0  {cwire*cfac}
cw11       iprop     0  {cwire*cfac}
cw12       pbias     0  {cwire*cfac}
cw13       nbias     0  {cwire*cfac}
cw14       osc_en    0  {cwire*cfac}
cw15       out_en    0  {cwire*cfac}
cw16       ramp      0  {cwire*cfac}
cw17       pfd_rst   0  {cwire*cfac}
cw18       band3     0  {cwire*cfac}
cw19       band2     0  {cwire*cfac}
cw20       band1     0  {cwire*cfac}
cw21       band0     0  {cwire*cfac}
cw22       therm30   0  {cwire*cfac}
cw23       therm29   0  {cwire*cfac}
cw24       therm28   0  {cwire*cfac}
cw25       therm27   0  {cwire*cfac}
cw26       therm26   0  {cwire*cfac}
cw27       therm25   0  {cwire*cfac}
cw28       therm24   0  {cwire*cfac}
cw29       therm23   0  {cwire*cfac}
cw30       therm22   0  {cwire*cfac}
cw31       therm21   0  {cwire*cfac}
cw32       therm20   0  {cwire*cfac}
cw33       therm19   0  {cwire*cfac}
cw34       therm18   0  {cwire*cfac}
cw35       therm17   0  {cwire*cfac}
cw36       therm16   0  {cwire*cfac}
cw37       therm15   0  {cwire*cfac}
cw38       therm14   0  {cwire*cfac}
cw39       therm13   0  {cwire*cfac}
cw40       therm12   0  {cwire*cfac}
cw41       therm11   0  {cwire*cfac}
cw42       therm10   0  {cwire*cfac}
cw43       therm9    0  {cwire*cfac}
cw44       therm8    0  {cwire*cfac}
cw45       therm7    0  {cwire*cfac}
cw46       therm6    0  {cwire*cfac}
cw47       therm5    0  {cwire*cfac}
cw48       therm4    0  {cwire*cfac}
cw49       therm3    0  {cwire*cfac}
cw50       therm2    0  {cwire*cfac}
cw51       therm1    0  {cwire*cfac}
cw52       therm0    0  {cwire*cfac}

* ----------------------------------------------------------------------------
* vco.sp: four-stage ring, tail, converters and first divider
* ----------------------------------------------------------------------------

.subckt vco vdd vss en oen band[3] band[2] band[1] band[0]
+ therm[30] therm[29] therm[28] therm[27] therm[26] therm[25] therm[24] therm[23]
+ therm[22] therm[21] therm[20] therm[19] therm[18] therm[17] therm[16] therm[15]
+ therm[14] therm[13] therm[12] therm[11] therm[10] therm[9] therm[8] therm[7]
+ therm[6] therm[5] therm[4] therm[3] therm[2] therm[1] therm[0]
+ ramp fast ref_en vctrl iprop pbias rst clki clkq clkdiv2

* ----------------------------------------------------------------------------
* Tail
* ----------------------------------------------------------------------------
xtail vdd vss vtop band[3] band[2] band[1] band[0]
+ therm[30] therm[29] therm[28] therm[27] therm[26] therm[25] therm[24] therm[23]
+ therm[22] therm[21] therm[20] therm[19] therm[18] therm[17] therm[16] therm[15]
+ therm[14] therm[13] therm[12] therm[11] therm[10] therm[9] therm[8] therm[7]
+ therm[6] therm[5] therm[4] therm[3] therm[2] therm[1] therm[0]
+ ramp fast ref_en vctrl iprop pbias en hold holdb ring_tail

* ----------------------------------------------------------------------------
* Ring
* ----------------------------------------------------------------------------
* The crossing closes the loop from stage 4 into stage 1. While hold is high
* every stage has outp low and outn high, which stages 2 to 4 agree with and
* stage 1 fights, so the first edge leaves stage 1 when hold falls.
xstage1 n4 p4 p1 n1 vtop vss hold holdb ring_stage
xstage2 p1 n1 p2 n2 vtop vss hold holdb ring_stage
xstage3 p2 n2 p3 n3 vtop vss hold holdb ring_stage
xstage4 p3 n3 p4 n4 vtop vss hold holdb ring_stage

* ----------------------------------------------------------------------------
* Converters
* ----------------------------------------------------------------------------
xconvi p1 n1 tapi clki oen vdd vss d2c
xconv2 p2 n2 tap2 out2 oen vdd vss d2c
xconvq p3 n3 tapq clkq oen vdd vss d2c
xconv4 p4 n4 tap4 out4 oen vdd vss d2c

* ----------------------------------------------------------------------------
* First divider and dummy divider inputs
* ----------------------------------------------------------------------------
xdivi tapi rst clkdiv2 divib vdd vss div2_tspc
xdiv2 tap2 rst div2q div2b vdd vss div2_tspc
xdivq tapq rst divqq divqb vdd vss div2_tspc
xdiv4 tap4 rst div4q div4b vdd vss div2_tspc

* ----------------------------------------------------------------------------
* Dummy clock loads
* ----------------------------------------------------------------------------
* The dummy converters' outputs carry the clock load of clki and clkq. Left
* with their wire alone, each out edge ends inside one time step and ngspice
* stops with "timestep too small" once the output gate opens.
cdummy2 out2  vss {2f*cfac}
cdummy4 out4  vss {2f*cfac}

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
cw1   vtop   vss {cwire*cfac}
cw2   hold   vss {cwire*cfac}
cw3   holdb  vss {cwire*cfac}
cw4   p1     vss {cwire*cfac}
cw5   n1     vss {cwire*cfac}
cw6   p2     vss {cwire*cfac}
cw7   n2     vss {cwire*cfac}
cw8   p3     vss {cwire*cfac}
cw9   n3     vss {cwire*cfac}
cw10  p4     vss {cwire*cfac}
cw11  n4     vss {cwire*cfac}
cw12  tapi   vss {cwire*cfac}
cw13  tap2   vss {cwire*cfac}
cw14  tapq   vss {cwire*cfac}
cw15  tap4   vss {cwire*cfac}
cw16  out2   vss {cwire*cfac}
cw17  out4   vss {cwire*cfac}
cw18  divib  vss {cwire*cfac}
cw19  div2q  vss {cwire*cfac}
cw20  div2b  vss {cwire*cfac}
cw21  divqq  vss {cwire*cfac}
cw22  divqb  vss {cwire*cfac}
cw23  div4q  vss {cwire*cfac}
cw24  div4b  vss {cwire*cfac}
.ends vco

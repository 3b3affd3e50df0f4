crossing deck transform case
* ------------------------------------------------------------------------------
* crossings_deck.sp: a deck with its own corner lines
* ------------------------------------------------------------------------------

.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.temp 25
.param vdd=0.70 rfac=1.0 cfac=1.0 cwire=0.15f
.param tmax = {vdd > 0.72 ? 3p : 6p}

.include ../build/cells/stage.spice
.include spice/top.sp

vsupply vdd 0 {vdd}
r1 vdd out {10k*rfac}
c1 out 0 {1f*cfac}

.control
let vdd_v = 0.70
.endc
.end

loop bench: closed loop on transistors with the controller in co-simulation
* ------------------------------------------------------------------------------
* loop.sp: closed loop on transistors, controller in co-simulation
* ------------------------------------------------------------------------------
* signoff supplies the models, corner and cells; bench/loop/post.py turns the
* waveforms into figures.

.include spice/vco.sp
.include spice/pll_core.sp

* Reference driver: an ideal edge through two inverters
.subckt ref_driver in out vdd vss
Nn1        mid in vss vss nmos_lvt l=20n nfin=4
Np1        mid in vdd vdd pmos_lvt l=20n nfin=4
Nn2        out mid vss vss nmos_lvt l=20n nfin=4
Np2        out mid vdd vdd pmos_lvt l=20n nfin=4
cw1        mid vss {cwire*cfac}
.ends ref_driver

.include bench/loop/harness.sp

.end

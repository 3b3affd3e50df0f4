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

* Bias presets
* Node voltages of a running bias_cgm at each corner, from a run of the cell
* alone; the corner is told apart by its supply.
.param preset_ss = {vdd < 0.68}
.param preset_ff = {vdd > 0.72}
.func  preset(tt, ss, ff) {preset_ss ? ss : (preset_ff ? ff : tt)}
.ic v(xcore.xbias.ng)  = {preset(0.474, 0.461, 0.451)}
.ic v(xcore.xbias.pg)  = {preset(0.428, 0.439, 0.438)}
.ic v(xcore.xbias.s1)  = {preset(0.186, 0.189, 0.158)}
.ic v(xcore.xbias.nr)  = {preset(0.235, 0.252, 0.198)}
.ic v(xcore.xbias.sx)  = {preset(0.015, 0.013, 0.023)}
.ic v(xcore.xbias.nbd) = {preset(0.369, 0.373, 0.358)}
.ic v(xcore.xbias.pbd) = {preset(0.288, 0.2537, 0.330)}
.ic v(pbias)           = {preset(0.288, 0.2538, 0.330)}
.ic v(xcore.nbias)     = {preset(0.369, 0.373, 0.358)}
.end

* ------------------------------------------------------------------------------
* lc_tank.spice: ideal LC oscillator with a known timing sensitivity
* ------------------------------------------------------------------------------
* 2 GHz tank of 100 fF and 63.326 nH with Q = 100. The limiter is a noiseless,
* odd and memoryless current (about 0.30 V of amplitude), so the tank's
* 80 kohm loss is the only noise and the phase sees no amplitude change.

.subckt tank_loss a b
rloss a b 80k
.ends tank_loss

.subckt lc_tank p1 vss
ltank p1 vss 63.326n
ctank p1 vss 100f
xloss p1 vss tank_loss
blimit vss p1 i = 2.95u*tanh(v(p1, vss)/40m)
.ends lc_tank

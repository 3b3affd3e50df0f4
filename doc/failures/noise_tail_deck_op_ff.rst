Tail noise deck lost its operating point at ff
==============================================

In the CI run of commit 76254e3 the noise budget at ff stopped with
"op simulation(s) aborted" in its tail deck (tailnoise.sp), with the
trouble at node xbias.enb, the output of the bias cell's enable inverter.
The same deck had converged at ff with the 10 MΩ and 2 pF reference filter,
and gmin and source stepping both failed at -40 °C with 1.5 MΩ and 7 pF.
The model bench then printed no jitter at ff, and the bench failed there.

Cause
-----

Newton starts every node at 0 V. With the enable high, the inverter's
output must fall to 0 V while the bias core starts from its own trivial
state, and at ff and -40 °C the steps that ngspice takes towards the
solution run into the core's second state and stall. The model bench's
standby deck met the same failure on the same node after the filter
change.

Fix
---

The tail and pump decks of the budget, and the standby deck of the model
bench, give .nodeset v(xbias.enb)=0 (and its twin on each pump's bias
cell), which only starts Newton at the inverter's logic level. The
solution is still the deck's own. The tail deck at ff then converges, and
the budget alone, run with the fitted gains and netlists of that CI run,
gives 2.73 ps at ff (build/sim/noise_ff).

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

ngspice names the enable inverter's output as the node in trouble, and
Newton, gmin stepping and source stepping all start from 0 V there while
the enable is high. Why the 1.5 MΩ and 7 pF filter tips the solve at ff and
-40 °C was not traced further. The model bench's standby deck failed on the
same node after the filter change.

Fix
---

The tail and pump decks of the budget, and the standby deck of the model
bench, give .nodeset v(xbias.enb)=0 (and its twin on each pump's bias
cell), which only starts Newton at the inverter's logic level. The
solution is still the deck's own. The tail deck at ff then converges, and
the budget alone, run with the fitted gains and netlists of that CI run,
gives 2.73 ps at ff (model/noise_budget.py outside signoff, with the deck
change of commit 610a1ed).

Reference filter deck lost its operating point at -40 °C
=========================================================

make tail-blocks stopped at the slow and cold crossing with passives high
(ss, -40 °C, 0.665 V, rfac = cfac = 1.2) in the filter deck
(bench/blocks/tail_filter_tb.sp). Dynamic and true gmin stepping, source
stepping and the transient operating point all failed, with ngspice naming
the bias cell's enable inverter (xbias.enb) or its core node xbias.ng, and
every node ended at NaN. The filter wait of the controller therefore rested
on the tt settling scaled by hand.

Cause
-----

The deck solves the reset state, with the bias cell, the reference and the
ring all disabled. Most nodes of the bias core, the reference's nref and the
off legs are then held by leakage alone, which at -40 °C is too little for
Newton. KLU in place of the sparse solver and a
.nodeset of xbias.enb at its logic level (vdd while bias_en is low) both
failed the same way. A 10 GΩ and a 1 TΩ shunt on every node converged,
while 100 GΩ and 10 TΩ did not, so the solve is fragile at any shunt.

Fix
---

The deck sets rshunt=1e10 for the operating point, stops each transient at
10 ps, before the enables rise at 20 ps, raises the shunt to 1e30 Ω and
resumes. pbf is therefore never loaded by a shunt while it settles or after
fast drops. In a 100 ns run of the reset state at the crossing the supply
current fell by 43 nA within 50 ns of the change, where it stayed within
0.2 nA with the shunt left in place, so the option takes effect in the
middle of a run. At tt, where the deck
converges without a shunt, the settling time through the bypass is
2.96325 µs without the shunt (deck of commit d571a59) and 2.96245 µs with
it (commit 774f1a3), and pbias and the reference current agree to all
printed digits.

=======================================  ================  ================
Filter deck, schematic netlists          tt                ss, -40 °C,
                                                           0.665 V, 1.2
=======================================  ================  ================
Deck of commit d571a59, no shunt         2.963 µs          operating point
                                                           fails
Deck of commit 774f1a3                   2.962 µs          4.472 µs
=======================================  ================  ================

The runs of commit 774f1a3 are those of make tail-blocks. The tt run of
commit d571a59 was made with ngspice alone, in the folder layout and with
the header of that target.

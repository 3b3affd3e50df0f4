Reference filter deck lost its operating point at -40 °C
=========================================================

The filter deck (bench/blocks/tail_filter_tb.sp) of commit d571a59 failed
its operating point at the slow and cold crossing with passives high (ss,
-40 °C, 0.665 V, rfac = cfac = 1.2), run with ngspice alone in the folder
layout and with the header of make tail-blocks. Dynamic and true gmin
stepping, source stepping and the transient operating point all failed,
with ngspice naming the bias cell's enable inverter (xbias.enb) or its core
node xbias.ng, and every node ended at NaN. The filter wait of the
controller therefore rested on the tt settling scaled by hand.

Cause
-----

The deck solves the reset state, with the bias cell, the reference and the
ring all disabled. Most nodes of the bias core, the reference's nref and the
off legs are then held by leakage alone, which at -40 °C is too little for
Newton. KLU in place of the sparse solver and a .nodeset of xbias.enb at its
logic level (vdd while bias_en is low) both failed the same way. A 10 GΩ and
a 1 TΩ shunt on every node converged, while 100 GΩ and 10 TΩ did not, so the
solve stays fragile whatever the shunt.

Fix
---

The deck sets rshunt=1e10 for the operating point, stops each transient at
10 ps, before the enables rise at 20 ps, raises the shunt to 1e30 Ω and
resumes. pbf is therefore never loaded by a shunt while it settles or after
fast drops. In a 100 ns run of the reset state at the crossing the supply
current fell by 43 nA within 50 ns of the change, where it stayed within
0.2 nA with the shunt left in place, so the option takes effect in the
middle of a run. At tt, where the deck converges without a shunt, the
settling time and pbias agree with and without the shunt, as listed below.

=============================================  ===========  ================
pbf within 0.1 mV of final pbias (µs)          tt           ss, -40 °C,
                                                            0.665 V, 1.2
=============================================  ===========  ================
Deck of commit d571a59, no shunt, ngspice      2.96325      no operating
alone                                                       point
Deck of commit 774f1a3, make tail-blocks       2.96245      4.47175
=============================================  ===========  ================

pbias (0.287888 V) and the reference current (159.643 µA) at tt are the
same to every printed digit in both runs.

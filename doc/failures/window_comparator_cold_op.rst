Window comparator deck loses its operating point at ss and -40 °C
=================================================================

At ss_cold_low and ss_cold_high the window bench's comparator deck (22
windows, 44 comparators) stopped before its first time step, and later at
ff_rc_high (ff, -40 °C, passives at 1.2) as well. Dynamic and
true gmin stepping, source stepping and the transient operating point all
failed, and ngspice named r1nom, the output of the first reference
inverter of the nominal window, with every node at NaN. The deck then ran
none of its five stops and the bench failed with "0 pauses in the log, 5
stops set". Since every node was NaN, the node named says little. The
divider and restart decks lost their operating points at ss and -40 °C in
the same way until they were given a shunt on every node (Corner
crossings, Section 5), and this deck has none, unlike the ring decks.

Copies of the deck written at ss_cold_low were run alone with the
transient replaced by an operating point. With rshunt=1e10 it converged by
dynamic gmin stepping in 13 s. Without noopiter and with no shunt it failed
gmin and source stepping as before.

Fix
---

Where the comparator deck loses its operating point ("Transient op failed"
in its log), it runs once more as comparators_shunt with 10 GΩ on every
node, which draws at most 74 pA from any node. The first deck is unchanged,
so the corners where it converges keep their figures. The runs at the
crossings are in Corner crossings, Section 7.

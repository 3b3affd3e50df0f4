Command bench decks from standby lose their operating point at -40 °C
=====================================================================

Decks that start the oscillator from standby lost their operating point at
the -40 °C crossings in three benches. Dynamic and true gmin stepping,
source stepping and the transient operating point all failed, with every
node at NaN and ngspice naming the first unknown in its order (xbias.enb,
the bias cell's enable inverter, or oen).

=================================  ============  ===============================
Deck                               Crossing      Met on
=================================  ============  ===============================
steps, standby run                 ff_rc_high    commit 81943bc
window, ring levels                ss_cold_high  commit 81943bc
window, search trial band 8,       ff_rc_high    commit f3a60e0, with the
12 legs                                          nodeset below
quadrature, search trial band 4,   ff_rc_high    commit 18d71b2, with the
17 legs                                          nodeset below
=================================  ============  ===============================

The bias cell's enable is tied high in these decks, so its enable inverter
sits at 0 V. At ff and -40 °C the model bench's standby deck and the ramp
bench's tail deck already start Newton with that node at its logic level.
The steps bench's standby and latched runs and the window bench's ring deck
now carry the same .nodeset v(xbias.enb)=0. A nodeset only guides Newton
and the node is still solved. The steps bench's other runs start from a
snapshot that holds the node by .ic, so they are unchanged. With the
nodeset the steps bench runs through at ff_rc_high. At the CI corners the
nodeset leaves the steps bench's standby and latched runs the same but for
edge shifts below 0.4 ps, while the window bench's fine gain moves with the
starting point by up to 3.2% at ss (Corner crossings, Section 7.3).

The nodeset did not carry the window bench. Its ring deck at ss_cold_high
still lost the operating point, and at ff_rc_high its search trial at band
8 with 12 legs failed while 11 and 16 legs converged by dynamic gmin
stepping. Copies of that trial cut to 20 ps were run alone, as listed
below.

=========================================  ===================================
Copy                                       Operating point
=========================================  ===================================
as written (rshunt=1e10, nodeset)          fails
itl1=1000, itl2=1000                       fails
rshunt=1e9                                 fails
rshunt=1e11                                fails
rshunt=1e12                                fails
gminsteps=100, srcsteps=100                fails
KLU in place of the sparse solver          source stepping
=========================================  ===================================

The ring's own standby point is just as fragile at -40 °C, and there too
either solver failed in some cases where the other converged (design
failure note "Standby operating point lost at -40 °C"). A deck of the
quadrature or window bench that starts from standby and loses its operating
point ("Transient op failed" in its log) now runs once more with KLU, under
its own name with _klu added.

At ff_hot_low the window bench's search trial at band 6 with 14 legs then
found its operating point with the nodeset but stopped with "Timestep too
small" at 7.5 ns, the last point of the run, naming vctl#branch. The same
deck ran through with KLU, and also without the nodeset, which the first
run there had lacked. A standby deck that stops with "Timestep too small"
now also runs once more with KLU (commit 1686c1d). The first deck is unchanged, so the corners
where it converges keep their figures. The runs at the crossings are in
Corner crossings, Section 7.

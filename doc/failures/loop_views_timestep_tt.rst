Views deck at tt stopped at 1.8 ns once started from its operating point
========================================================================

After the loop decks were started from their operating point and the
filtered-reference tail and the controller with fast and ref_en were
merged, the start_views run of the loop bench at tt (signoff sim loop,
commit 51aecd6, schematic netlists) stopped with
"timestep too small, cause unrecorded" at 1.815 ns, at the harness's 6 ps
maximum step. The same run had passed on the earlier tail.

The deck was rerun by hand in its folder. Without the .ic lines of the
operating point it ran its 4.5 ns. Leaving out any one group of them (the
proportional pump's nodes, the bias cell's nodes, the ladder or vctrl) also
let it run, while leaving out the integral pump's nodes did not. The stop
therefore follows the Newton path of one step rather than a node, as in
the design failure note "Closed loop at ff stops within its first edges".
With the full start the deck ran through at 5, 4 and 3 ps.

Every run of the loop bench at tt now takes a maximum step of 5 ps, which
the ring fit at tt already used. At ss the runs keep 6 ps, and at ff 3 ps.

Closed loop at ff stops within its first edges
==============================================

The closed loop on transistors at ff (0.735 V, -40 °C) stopped with
"timestep too small" at 1.53 ns in the CI run of commit b6e218b, near the
first falling reference edge, where the controller releases the detector
and the dividers. The deck of the present tree, started from the fast
corner's own codes, stops at 1.539 ns, on the first edges of a converter
and its divider after that release. From the typical corner's codes it
stops at 12.6 ps, while the detector settles from 0 V. Every stop has the
same form. Newton fails once on a step of 3.8 to 6 ps, ngspice cuts the
step by eight down to 7.5e-24 s without converging again, and the log gives
no troubled node.

Short runs of the loop bench's deck at ff (3 ns, in /tmp/h1/ffrep, outside
signoff, schematic netlists) were made with one change each. The table gives
where each stopped.

=============================================  ==========================================
Change                                         Result
=============================================  ==========================================
none, typical corner's codes                   12.6 ps, detector nodes in the start
controller's reset at time zero                12.6 ps
itl4 60, or method gear                        12.6 ps
trtol 1 (xtrtol unset)                         758 ps
cshunt 1e-16 F                                 1.232 ns, a converter flip
bridges' edges 10 ps instead of 30 ps          1.491 ns, detector release
0.5 fF on the converter keepers                20.3 ps
detector reset tied to vdd                     1.479 ns, comparators and a converter flip
same, 1 kΩ between reference driver and ref    1.479 ns
same, dividers held in reset                   1.479 ns
same, comparators' clock tied low              215 ps
same, controller input on ref through RC       1.555 ns, a converter flip
same, oscillator disabled                      ran to 3 ns
none, fast corner's codes                      1.539 ns, first converter and divider edges
rshunt 1 GΩ, fast corner's codes               20.3 ps
same, with 10 ps bridge edges                  776 ps
bypass 0, fast corner's codes                  1.539 ns, unchanged
maximum step 3 ps, typical corner's codes      ran to 3 ns
maximum step 5 ps, fast corner's codes         20.3 ps
maximum step 4 ps, fast corner's codes         ran to 3 ns
=============================================  ==========================================

The RC on the controller's input was 1 kΩ and 20 fF.

The stop follows no node. It moves with any change to the circuit or the
simulator settings, and it lands on whichever regenerative edge first falls
inside a long step: the detector's latches in the start and at its release,
the converters' keeper pairs (s2a, s2b) behind the ring, or the comparators
at a reference edge. At ff these edges end within one 6 ps step, as the
output gate note found for the converters alone. Neither node ref nor the
reference driver causes it, since a slower ref edge and a filtered
controller input leave the stop where it was or move it to the next
converter edge.

No mend in the circuit or in the bench's source impedance was found. The
stop goes away only with a shorter maximum step, which the fast corner's
converter bench (d2c_gate_tb) already uses, so the loop bench at ff still
fails as it stands.

A whole run of the deck at ff with a 3 ps maximum step, outside signoff
(/tmp/h1/ff3, from a copy of the tree), ran its 300 ns and locked with a
lock error of 0.85 ps, in 4179 s of CPU.

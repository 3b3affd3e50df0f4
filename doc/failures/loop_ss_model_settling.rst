Loop model does not settle beside the ss transistor run
=======================================================

The whole loop bench at ss (make loop-whole CORNER=ss, schematic netlists),
started from the slow corner's own codes (band 7, 18 legs, pump code 3),
locked on transistors. The phase error fell from 92.5 ps into the 20 ps band
by 51.5 ns and ended at -8.6 ps, with a lock error of 10.15 ps over the last
ten cycles. The bench still exited non-zero, because the loop model run from
the same start did not settle. Its error swung from 92.5 ps to -97 ps by
60 ns and was still -31 ps at 300 ns, so the band settling measure found no
ten cycles inside 20 ps at the end and no mismatch could be taken. The
model's own first error was -143 ps against the transistors' 92.5 ps, so the
alignment moved its first feedback edge by 236 ps.

The model's swing after the leg step (190 ps) is nearly twice the
transistors' (110 ps), as at tt. The model bench sweeps the ring tail at
band 4 and carries the currents to the other bands by one gain per band,
while the run sits at band 7 at ss, which is the first suspect. The cause
is not established and the model is unchanged.

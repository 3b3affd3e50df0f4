Comparator fit cannot place the ff offset with doubled wire loads
=================================================================

With cwire doubled to 0.30 fF (make margins, signoff sim --at cwire=0.3f,
schematic netlists), the model and loop benches at ff stopped in the block
fit with "comparator never decided both ways". The comparator deck steps the
inputs through overdrives of -8, +2, -2, +0.5 and -0.5 mV after the start-up
decision, and the low comparator decided 0 at every one of them, so its
offset lies above +2 mV. At 0.15 fF it was 1.25 ± 0.75 mV at ff. The fit
therefore has no offset to give the model, and neither bench prints a
figure at ff, which leaves every model and loop row without a figure.

An offset of a few millivolts is small beside the 330 mV comparator window
at ff, so the loop itself is not at fault. The mend is a wider overdrive
list in the comparator deck, and it is not applied here, because trial runs
of the deck at ff with wider lists (steps of up to ±8 mV after the start-up
decision, outside the bench) stopped with "timestep too small" at node
vhigh, at 0.15 fF and at 0.30 fF. The deck's steps must first be made to
converge, and the change then rerun at 0.15 fF, since it moves the fitted
offsets that every model row rests on.

Tail noise over the plan's budget
=================================

With the ring_tail of commit 84feee6 the model bench gave a tail term of
2.18, 1.75 and 2.55 ps at tt, ss and ff, against the plan's 1.5 ps for the
tail and its bias, and a total of 2.72 ps at ff against the plan's 2.5 ps.
The flicker of the bias cell no longer reaches vtop. What remains is white
noise of the sum and sink mirrors (Nnsg, Npsum, Nnbase, Nndia, Npsg and
Npref), 4.6e-22 A²/Hz at vtop at 1 GHz at tt, and the 1 MΩ ramp resistor,
32% of the tail's noise at 1 MHz at tt and 40% at ff. The mirrors' noise
current scales with their gm, so longer devices or source degeneration in the
sum and sink mirrors, and a larger ramp capacitor behind the 1 MΩ, are the
changes to try. The total still meets the specification's 4 ps and the
3 ps stretch row at every corner.

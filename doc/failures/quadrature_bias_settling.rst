Quadrature bench runs too long from standby
===========================================

The first quadrature deck started every seed from standby, as the ring bench
does. The converters' self-biased inputs then settle with a time constant
of about 1.4 ns through the 400 kΩ feedback, because the ring outputs move
from their held levels to their running mean when hold falls. In the first
deck at tt, with vctrl at 0.475 of vdd and no mismatch, the error was still
1.0° off at 3.5 ns and 0.12° off at 6 ns, and 8 ns of the oscillator took
78 s of CPU, so twenty seeds would have taken about half an hour a corner.

Each seed now restarts from the last point of a settled nominal run, with
every circuit node set by .ic and the seed's offsets applied by alter. The
nodes inside the device models are left to the operating point. The
slow state left is the charge on each input coupling capacitor, which must
move with the seed's own input inverter offsets. Restarted with the whole
trip point shift from an operating point with the ring held, seed 1 at tt
drifted down by 0.16°/ns, and restarted with none of it, up by 0.14°/ns. The
running bias follows only part of the held shift, because the feedback holds
the mean of the inverter's output, not its trip point. The bench now finds
that share at each corner from the two drifts of seed 1 (0.47 at tt) and
restarts every seed with it. At tt, seed 1 so restarted read -1.13°, and the
same seed run from standby for 12 ns in the first deck, outside the bench,
settled at -1.17°.

Ring current deck of the model bench fails at the crossings
===========================================================

The model bench was run at the crossings of tools/crossings.py with
``tools/crossings.py --crossing NAME --bench model`` on commit d571a59
(schematic netlists). Its ring current deck, the first deck of the block
fit, stopped at four of the seven crossings, so the noise budget was never
reached there.

=============  ==========================================================
Crossing       Stop
=============  ==========================================================
ss_cold_high   transient operating point failed, trouble at xbias.enb
ss_cold_low    2 ring edges after the settle of the level from 3.69 ns
ff_rc_high     1 ring edge after the settle of the same level
tt_rc_high     2 ring edges after the settle of the same level
=============  ==========================================================

Cause
-----

At ss, -40 °C and 0.735 V Newton, gmin stepping and source stepping all
failed from zero with the deck's 10 GΩ shunts, and every node went to NaN.
A copy of the deck with ``.nodeset v(xbias.enb)=0``, the mend of the
standby deck, failed the same way. With 1 GΩ on every node the operating
point converged, but that shunt holds the tail's reference filter node pbf
1.3 mV below pbias. Once the point converged, the transient stopped with
"timestep too small" at iprop at 1.997 ns with the 6 ps step of ss. Copies
run to 6 ns at 5, 4 and 3 ps ran through, and the whole deck at 5 ps did
too.

The second level (band 0, 16 legs, 100 µA drawn out of iprop) lasts 0.4 ns
of settle and 2.6 periods of a fixed estimate of the frequency, 2.95 ns in
all. At ss_cold_low the ring ran there with periods of 0.81 and 1.06 ns, at
ff_rc_high 1.44 ns and at tt_rc_high 1.04 and 1.12 ns, so fewer than the
three edges that the last two whole periods need fell after the settle.
The level is short at the CI corner ss as well, where it held exactly
three edges (periods of 0.95 and 1.00 ns in the CI run of commit efc04c7).

Fix
---

Where the deck stops, its operating point is solved with 1 GΩ on every node
(ring_start.sp), and the deck runs again (ring_current_started.sp) with
every node started from that point by .nodeset, so that the point is solved
again with the deck's own 10 GΩ. In the run at ss_cold_high pbf then starts
0.11 mV below pbias. The deck runs at 5 ps at ss below 0 °C. Where a level
holds fewer than three edges, a second deck (ring_current_long.sp) runs
with 2.5 times the estimated periods at the short levels, and the fit takes
its levels from it. At the CI corners the first deck runs through with
every level measured, so neither second deck is run there. The deck ran at
all seven crossings on commit eee71b2 (noise datasheet, Section 6).

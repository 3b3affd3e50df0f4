Settling run on the filtered-reference tail ran to the rail
===========================================================

The loop bench at tt on the filtered-reference tail (signoff sim loop at
tt, commit 4abe058 with the tail of 84feee6 and the controller of e56f79e
merged, schematic netlists) gave a lock error of
337.6 ps. The settling run added leg 19 at 5.24 ns as usual, then its error
fell to -583 ps and settled at -337.6 ps with vctrl at 8.5 mV, and the
bench stopped before the ten-cycle run because the fitted ring does not
reach 3.2 GHz at band 4 and 19 legs for any vctrl. The whole transistor
deck from the same start locks at vctrl near 0.50 V (pbf_dc in the design
failure note "Loop on the filtered-reference tail ran away from a
reference filter at 0 V"), so the views, not the loop, are wrong.

Cause
-----

The block decks of the fit (ring_current and tail) carry
.options rshunt=1e9. On the new tail that shunt loads the reference filter
node pbf, which is fed from pbias through 10 MΩ, so the divider of 10 MΩ
and 1 GΩ holds pbf about 1% below pbias. An operating point of the
ring_current deck at tt gives pbf 8.17 mV below pbias (0.2796 V against
0.2878 V). The reference device then gets 8 mV more gate drive than in the
loop, and the fit puts the ring at 3.2146 GHz at band 4, 16 legs and vmid,
against 3.114 GHz for the earlier tail, too fast for the views to settle
at the loop's codes.

Fix
---

The block fit must solve pbf without a shunt on it, as the loop decks do
(Closed loop, Section 5). Until it does, the loop bench on this tail has
no settling figure and no ten-cycle run.

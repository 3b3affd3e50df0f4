Detector deck stops at two crossings
====================================

The model bench was run at the seven crossings with
``python3 tools/crossings.py --bench model --jobs 4`` on commit 4e4ed90
(schematic netlists d49765b1dcb5). Its detector deck, added to the bench
after the crossings run of commit eee71b2, stopped at two of them, so the
bench ended before the loop model and the noise budget.

=============  ==========================================================
Crossing       Stop
=============  ==========================================================
ss_cold_high   "timestep too small" at 3.246 ns, trouble at xrdrv.mid,
               with the 6 ps step of ss
ff_rc_high     transient operating point failed after gmin and source
               stepping, trouble at xrdrv.mid, with the 3 ps step of ff
=============  ==========================================================

Cause
-----

Both stops are convergence failures of the deck and not of the detector.
xrdrv.mid is the inner node of the reference driver, two inverters of four
fins. Copies of the two decks were run by hand. At ss_cold_high the deck
with a 3 ps step ran through all three codes (180 s of CPU). At ff_rc_high
the deck with ``.options itl1=1000 itl2=1000`` found its operating point by
source stepping and ran through all three codes (239 s of CPU).

Fix
---

From commit 5be3d34 the bench runs the detector deck as before, and where
ngspice stops in it, runs it again with those iterations and a step of at
most 3 ps, as the pump, standby and divider decks already do. The CI
corners keep their deck wherever it runs through. With
``python3 tools/crossings.py --bench model --crossing ss_cold_high
--crossing ff_rc_high --jobs 2`` on commit 5be3d34 the mended deck ran
through at both crossings, and the bench went on to the noise budget
(2.646 ps at ss_cold_high, 3.630 ps at ff_rc_high, 728 and 919 s of CPU for
the whole bench). At ss_cold_high the drift deck then stopped with
"timestep too small" at 1.82 ns (node xbias.pg), so that run has no drift
and no temperature sweep. That deck is not mended here.

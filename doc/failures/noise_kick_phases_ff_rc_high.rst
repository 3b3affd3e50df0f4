Kick phases bunched at ff_rc_high
=================================

In the model bench at ff_rc_high (``tools/crossings.py --crossing
ff_rc_high --bench model`` on commit eee71b2, schematic netlists) the
noise budget gave 3.90 ps with a ring term of 1.54 ps, against 0.81 to
1.01 ps at the other crossings, a ring_fom_db of -164.8 dB and a mean p1
sensitivity of +74 s/C, where every other crossing gave -232 to -887 s/C.
The fourteen kicks on p1 fell between 0.40 and 0.83 of the cycle, in two
groups, and left 0.57 of the cycle without a kick. The other crossings and
the CI corners left at most 0.19.

Cause
-----

isf.schedule places the kicks at golden-ratio phases of the period that
the budget assumes, 1/f_out (312.5 ps). The ring in the kick run ran at
3.245 GHz (308.2 ps), 1.4% fast, and the phase error grows with every
cycle between kicks. Scheduling the same kicks with isf.schedule and reading
their phases against a 308.2 ps period reproduces the groups, with a
largest gap of 0.555 cycles, while 3.221 GHz gives 0.122 and 3.181 GHz
0.194. The p1 curve is interpolated across the gap, so the ring term at
ff_rc_high rests on a sensitivity that was not measured over most of the
cycle.

Fix
---

The kicks must be placed from the ring's own period at the kick run's
codes, for example from the edges before the first kick, or the fitted
ring frequency at those codes. model/noise_budget.py has not been changed,
so the figure at ff_rc_high stands as an unreliable estimate (noise
datasheet, Section 6.1).

Model cold lock taken at the first Locked
=========================================

The model bench took the cold lock as the time of the first Locked and
stopped watching Locked there, and its ring had no step of the tail current
when ramp rises. The acquire bench's transistor run at tt (commit a882eb5)
lost its first Locked 10 ns after it, when ramp rose with vctrl 175 mV above
vhigh and the tail stepped down by about 4.2 µA, while the model bench
reported a cold lock that met the specification.

Cause
-----

A Locked that falls again was counted as a lock, and the step at the ramp
rise, which pushed the transistor loop out of the PFD window, was not in
the model.

Fix
---

From commit 3335801 the cold scenario watches Locked from its first rise for
a locked hold-off and three RAMP_TAU at least, counts its drops, and reports
the last rise with Locked high to the end as cold_lock_us. The tail deck
measures the step at the ramp rise at five leg counts, and the ring model
applies it and lets it decay with RAMP_TAU. Run from the same start with
the earlier lock rule, the model now loses its first Locked 17.5 ns after
it, and with the rule of commit 21a12d9 it keeps it (Loop model datasheet,
Section 6.1).

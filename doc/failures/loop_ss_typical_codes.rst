Loop at ss did not lock from the typical corner's codes
=======================================================

In the CI run of commit b6e218b every corner of the whole transistor loop
started from the typical corner's codes (band 4, 18 legs, pump code 2), on the
schematic netlists. At ss the loop did not lock within its 300 ns, with a lock
error of 1387 ps and a spur of -25.2 dBc.

Cause
-----

At ss the typical corner's band and thermometer leave the ring outside the
fine range, so the integral path cannot bring it to eight times the reference
inside the comparator window.

Fix
---

Each corner starts from the codes that the controller's own band search and
gain calibration reach there (Closed loop, Section 4). With band 7, 18 legs
and pump code 3 the whole loop at ss locked (make loop-whole CORNER=ss,
schematic netlists, recorded with commit e97f02d on the ring tail before its
rebuild for noise). The first decision added leg 19 at 7.74 ns, the error fell
from 92.5 ps and left the 20 ps band for the last time at 51.5 ns, Locked rose
at 82.7 ns, and the run ended with a lock error of 10.15 ps, a spur of
-53.5 dBc and 0.791 mW.

A start one leg higher (band 7, 19 legs, pump code 3, bench/model/transistor.py
outside signoff, recorded with the same commit) took the ring about 18 MHz
past 3.2 GHz at its first step. Its error peaked at -106 ps and was still
-43 ps at 300 ns with vctrl at 0.369 V (lock error 44.9 ps, spur -37.6 dBc),
so the start thermometer stays the largest at which the ring at vhigh is
below 3.2 GHz. The codes were taken again on the present ring tail at commit
d538946, which moved ss to pump code 4 and ff to 7 legs.

Ten-cycle run's spur carried the correction of its start offset
===============================================================

The first ten-cycle runs of the two-run form started from the end state of
the settling run on the views, so the transistor loop began tens of
picoseconds from lock and the spur window still held the correction. The
spurs of clki (dBc) from those runs and from the first run held in lock are
given below, all on the schematic netlists.

==================================================  =======  =======  =======
Ten-cycle run                                       tt       ss       ff
==================================================  =======  =======  =======
signoff sim loop, working tree of commit cb9caf0    -54.8    -38.2    -36.5
signoff sim loop after the fit change, recorded     -46.9    -54.2    -37.1
with commit 99c440f
CI run of commit dff0a0a                            -42.4    -54.0    -37.1
held in lock, signoff sim loop in a clone of        -53.2    -50.4
commit 16dd469 with commits ce1320c, 4abe058 and
c13a1c9 applied, ff not run
==================================================  =======  =======  =======

In the run of commit cb9caf0 the error a period after pump_en was 61.6 ps at
tt, 77.0 ps at ss and 45.5 ps at ff, and the spur came within 3.2 dB of the
specification's -35 dBc at ss and 1.5 dB at ff, while the whole transistor
run at ss gave -53.5 dBc once settled (make loop-whole CORNER=ss, recorded
with commit e97f02d). The tt spur moved from -46.9 to -42.4 dBc when the ramp
resistor was raised to 12 MΩ, and that change was not looked into.

Cause
-----

The run corrected a start error of 45 to 77 ps inside the spur window, so the
spur measured that correction rather than the locked loop.

Fix
---

From commits 476d7cf and 16dd469 on, the ten-cycle run was held in lock. It
started at the settled codes and iprop, with vctrl where the fitted ring runs
at eight times the reference and the first locked cycle at the settled phase,
and its ten cycles were counted after the ring's start cycles (design failure
note "Ten-cycle run left the lock band in the ring's start cycles"). It then
gave -53.2 dBc at tt and -50.4 dBc at ss. The present run starts in Locked
(Closed loop, Section 7.4).

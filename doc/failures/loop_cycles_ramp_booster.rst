Ten-cycle run drew the ramp booster's current
=============================================

The ten-cycle run of the two-run form read 1.60 mW at tt (signoff sim loop at
tt at commits 5ebcea1 and fb12264), against 0.953 mW in the whole transistor
run once Locked (make loop-whole CORNER=tt at commit 8eb8f65), both on the
schematic netlists with the filtered-reference tail.

Cause
-----

The run's co-simulated controller started from reset and was not Locked, so
ramp stayed low through the run, and the tail's ramp booster, which runs
twelve more copies of the sum mirror while ramp is low, conducted. A locked
loop holds ramp high. How much of the difference the booster takes has not
been measured.

Fix
---

The ten-cycle run starts the controller in Locked, with the hold-off running
and ramp high, and every filter from its DC value in that state (Closed loop,
Section 7.4). The pending item loop_cycles_ramp_state stays open, since no
run of that form is recorded here.

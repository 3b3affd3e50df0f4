Loop on the filtered-reference tail ran away from a reference filter at 0 V
===========================================================================

The first tail built for noise (a local reference on a filtered copy of
pbias) did not lock in the closed loop at tt, and was taken out. Its deck
started with uic from typed bias presets, which had no value for the new
filter node, so the node started at 0 V.

Cause
-----

The reference device is a p-channel transistor whose gate is the filter
node pbf, fed from pbias through 10 MΩ and held by 2 pF to vdd (20 µs). A
pbf at 0 V gives the device the whole supply as gate drive, and the filter
cannot reach pbias within a run of a few hundred nanoseconds. Two runs of
the whole transistor deck at tt confirm it. Both were made on the merged
tail (commit 84feee6) and controller with the loop bench's start code, from
the tt start codes (band 4, 18 legs, pump code 2), 40 ns long, outside
signoff on the schematic netlists, recorded with commit e8c6b5a. They differ only in pbf at
t = 0.

=====================================  ========================  ========================
Figure                                 pbf from the operating    pbf at 0 V (pbf_zero)
                                       point (pbf_dc)
=====================================  ========================  ========================
Feedback period after the first leg    2500.2 to 2501.9 ps       1706 to 1742 ps
Ring frequency                         3.199 GHz                 about 4.64 GHz
Phase error over the last ten cycles   -3.7 to +2.7 ps           cycle slips, up to 830 ps
vctrl at 37.7 ns                       0.5004 V                  0.183 V, falling 13 mV
                                                                 a cycle
=====================================  ========================  ========================

Both runs add leg 19 at 5.24 ns. From the operating point the ring runs at
eight times the reference and the error is within 3 ps after 20 ns. From
pbf at 0 V the ring runs 45% fast, the integral pump drives vctrl towards
vlow at its full rate, and the feedback slips a cycle every few reference
periods, so the loop cannot lock within the run.

Fix
---

Every deck of the loop bench now starts from the operating point of the
same deck at its corner and codes (Closed loop, Section 5), which gives pbf
its DC value. The bench also checks at t = 0 that pbf is within 0.1 mV of
pbias.

Ten-cycle run in Locked drifted at its start
============================================

With the controller started in Locked and vctrl from the open-loop secant,
the ten-cycle run at tt (signoff sim loop at tt at commit 60819c2, schematic
netlists, 20 legs) did not hold still. Its error rose from -19.5 ps to
+30.2 ps over the thirteen cycles before the phase step, at about 6 ps a
cycle, so the ring ran 0.24% slow, and the run left the 20 ps lock band. The
same deck held open, with the controller's outputs as sources, ran at
3.2 GHz within 0.005% at that vctrl.

Cause
-----

Two faults of the start, both in the controller's bridges.

1. The controller in reset holds park high, and the park switch ties vctrl
   to vmid. Until the bring-up edge at 200 ps vctrl fell by 3 mV. The
   wrapper now forces park low from time zero in the Locked start.
2. The dac_bridge drives every output from 0 V at time zero and reaches its
   level 30 ps later. With ramp low for that time the tail's bypass joins
   nramp to nsum while the thermometer bits are also low and the legs off,
   so nramp is pulled down. Once ramp is high nramp keeps the error, and the
   1 MOhm and 1.5 pF filter takes microseconds to remove it.

The second fault looked at first like a steady offset of the closed loop:
fitted from a short run at the secant's vctrl and one with its first edge
moved, the loop balanced 37 mV above the open loop's vctrl. The whole
transistor loop at tt (make loop-whole CORNER=tt at commit 7329257), whose
nramp follows nsum through the bypass until Locked, settles at 0.3553 V, only
4.5 mV below the open loop's value, and its mean iprop (0.32007 V) equals the
open loop's. Starting the pumps' internal nodes from the end of the locked
settling run (signoff sim loop at ss at commit 2cb6587) changed no error of
the short runs by more than 0.1 ps, so that change was taken out again.

Fix
---

The ten-cycle harness holds ramp high with a bench source, as Locked does,
and the controller's ramp drives a spare node. With that, the same short runs
at tt put the loop's balance 1.1 mV (0.007%) above the open loop's vctrl,
with a drift of -0.08 ps a cycle at zero error, and a 36 ns run from there
held the error between 5.5 and -2.1 ps. These runs called the loop bench's
functions of commit b14670f outside signoff, on the block fit, settling run
and secant of signoff sim loop at tt at commit 2cb6587 (schematic netlists). The bench keeps the two short runs,
which give the phase at which the integral pump balances and the small
remaining correction of vctrl (Closed loop, Section 7.4).

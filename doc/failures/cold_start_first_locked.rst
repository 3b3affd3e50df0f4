Cold start that loses its first Locked
======================================

Tracking on transistors from the band search's codes at tt (band 4, 16 legs,
pump code 2, vctrl parked at vmid), the acquire bench with the RTL of commit
a882eb5 gave Locked at 468 ns, between two pre-lock leg steps, with vctrl
170 mV above vhigh. From then on the hold-off was the locked 6 µs, so the
legs still due came one per 6 µs. The leg ramp opened with the integral pump
near the rail, Locked fell 20 ns later, and the loop held a 150 ps static
error outside the PFD window with the outputs open. These figures are the
ones recorded with the fix, and the acquire bench has not been run again
since.

The logic bench had the same fault on the loop model without flagging it.
With the RTL of commit a882eb5 and the testbenches of commit caa2386, make
logic shows six of the nine cold starts locking with vctrl 30 to 150 mV
outside the window, which no earlier check looked at.

Cause
-----

The lock count took the PFD window alone, and the window reports phase. A
loop that has caught phase with vctrl beyond a threshold still has legs to
take, and its Locked switched the hold-off to the locked value.

Fix
---

Until the first Locked after reset or standby exit, a cycle counts only
while both comparators' registered decisions report vctrl between the
thresholds (commit 21a12d9), so the pre-lock steps go on at 128 cycles until
vctrl is inside. sequence_tb holds a comparator out with the window inside
before the first Locked and after a standby exit, and the cold starts of the
logic bench check vctrl at the first Locked (PLL controller datasheet,
Section 8, and Logic bench, Section 4).

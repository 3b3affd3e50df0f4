Cold start that loses its first Locked
======================================

The acquire bench at commit a882eb5 (signoff sim signoff/devon_quad.toml
acquire --corner tt, schematic netlists, 9159 s of CPU for the transistor
run) tracks on transistors from the codes that the band search and
calibration leave in the loop model at tt (band 4, 16 legs, pump code 2,
9.67 µs after reset), with vctrl parked at vmid. The run went as below.

=========================================  ==============================
Event                                      Time after the first reference
                                           edge
=========================================  ==============================
thermometer 16 to 17 legs                  65 ns
thermometer 17 to 18 legs                  385 ns
Locked rises, 18 legs, vctrl 0.665 V       505 ns
Locked falls                               515 ns
end of the run, Locked low, 18 legs        1300 ns
=========================================  ==============================

vhigh is 0.490 V, so Locked came with vctrl 175 mV above it, between two
pre-lock leg steps. From then on the hold-off was the locked 6 µs, so the
leg still due could only come 6 µs after the Locked. The run ended with a
static phase error of 144 ps, outside the PFD window, vctrl at 0.671 V and
the outputs open, and the reference spur on clki from 10 ns after the first
Locked to the end was -25.1 dBc.

The logic bench had the same fault on the loop model without flagging it.
With the RTL of commit a882eb5 and the testbenches of commit caa2386, make
logic shows six of the nine cold starts locking with vctrl 30 to 150 mV
outside the window, which no earlier check looked at.

Cause
-----

Two things met. The lock count took the PFD window alone, and the window
reports phase, so a loop that had caught phase with vctrl beyond a
threshold, and legs still to take, was declared locked. Locked then raised
ramp, and the tail's current stepped down by about 4.2 µA (design failure
note "Tail current step at the ramp rise"), which the integral path, 30 mV
from the supply, could not follow.

Fix
---

Until the first Locked after reset or standby exit, a cycle counts only
while both comparators' registered decisions report vctrl between the
thresholds (commit 21a12d9), so the pre-lock steps go on at 128 cycles until
vctrl is inside. The ramp filter's bypass now opens before the booster
switches, which removes the step (commit ebf8774). sequence_tb holds a
comparator out with the window inside before the first Locked and after a
standby exit, the cold starts of the logic bench check vctrl at the first
Locked (PLL controller datasheet, Section 8, and Logic bench, Section 4),
and the acquire bench judges the transistor run (Closed loop, Section 9).

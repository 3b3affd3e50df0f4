Locked drops at the ramp rise with many legs on
===============================================

With the ramp rise step in the loop model, the model bench (signoff sim
model at tt, ss and ff, commit 3335801) drops Locked once after the first
Locked at tt 350 MHz and at ff 250, 350 and 500 MHz. Each drop comes 12 to
40 ns after the first Locked, and Locked returns 123 to 240 ns later, so
the cold lock still meets its row (13.13 µs at tt, 15.78 µs at ff).

Cause
-----

The drawn ring tail steps down when ramp rises, by 3.4 µA at 16 legs and
6.2 µA at 24 legs at tt, from the charge that the opening bypass and the
switching booster leave on the ramp node. Every drop is at a reference whose first
Locked comes with 14 or more legs on, and three are at ff, whose PFD window
is the narrowest. With the step set to zero the same model runs keep their
first Locked.

Fix
---

The bypass of the ramp filter now opens before the booster switches (commit
ebf8774, design failure note "Tail current step at the ramp rise"). The
model bench at commit 1def637 (signoff sim model at tt, ss and ff,
schematic netlists) fits a step at the ramp rise of -0.017, +0.064 and
-0.245 µA at 16 legs, against -3.44, -3.19 and -3.60 µA before, and no
cold start drops Locked after its first Locked at any corner or reference.

Reference filter node settles 0.2 mV from pbias
===============================================

With the tail of commit 84feee6, the operating point of every loop deck at
tt puts pbf 0.215 mV above pbias, so the loop bench's start check (pbf
within 0.1 mV of pbias) fails, although the node is at its own DC value.

Cause
-----

The reference device (Npref, 32 fins, l of 40 nm) draws a gate current of
22.2 pA at the operating point (igtot in the operating point of the loop
deck at tt, outside signoff, recorded with commit e8c6b5a). It flows through the 10 MΩ
filter resistor, which drops 0.22 mV. The bypass switches add under 1 pA,
and the figure does not move with gmin (0.215 mV at 1e-12 and at 1e-15 S),
so it is the device's gate tunnelling. Any filter node that the gate can
pull settles at pbias plus the gate current times the resistor, and the
start wait of the controller, which waits for the node to come within
0.1 mV of pbias, then never ends inside its budget.

Fix
---

None in the loop bench, which keeps its 0.1 mV check and fails. The filter
needs a resistor small enough that the gate current drops less than 0.1 mV
at the worst corner (under about 4 MΩ at 22 pA), with the capacitor raised
to keep the time constant, or a reference device with less gate area.

The filter was then changed to 1.5 MΩ and 7 pF (commit 224a969), which
keeps its time constant above 10 µs at tt and puts pbf 0.021 mV from pbias
at tt and 0.083 mV at ss in the loop bench's start check (signoff sim loop
at tt at commit 5ebcea1 with 1 MΩ, and at ss at commit 224a969 and later).

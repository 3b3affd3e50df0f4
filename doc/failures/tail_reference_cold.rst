Tail reference under a third of the ring current when slow and cold
====================================================================

At the slow and cold crossing with passives high (ss, -40 °C, 0.665 V,
rfac = cfac = 1.2) the tail's local reference carries 109.6 µA (filter
deck, make tail-blocks at commit 774f1a3). The ring bench at that crossing
puts 3.2 GHz at band 7 and 16 legs (3.202 GHz) with a ring current of
374.8 µA, so the reference is 29.2% of the ring current and the current gain
from the reference to vtop is 3.42. The tail is built for at least a third
and a gain under three, which tt meets with 159.6 µA against 436 µA at
3.2 GHz. The ring bench was run outside signoff with bench/ring.sp, the
crossing's header from tools/crossings.py and the schematic netlists of
commit 774f1a3, and took 136 s of CPU.

Cause
-----

Operating points of ring_tail with bias_cgm at the start codes (band 4,
16 legs, vctrl at 0.475 vdd, vtop held at 0.55 vdd, reference and ring on,
fast low) give the figures below. They were run outside the tree on the
netlists of commit 774f1a3. Np8 is the bias cell's unit pmos diode, which
Npref copies 16 times.

======================================  ========  ========  ========  ===============
Figure                                  tt        ss        ff        ss, -40 °C,
                                                                      0.665 V, 1.2
======================================  ========  ========  ========  ===============
Unit current of bias_cgm, Np8 (µA)      10.25     9.03      11.07     7.12
Reference current, Npref (µA)           159.6     136.2     176.2     109.5
Reference over 16 units                 0.973     0.943     0.994     0.961
Npref source to drain (V)               0.343     0.310     0.386     0.296
Ring current at the start codes (µA)    408.6     336.5     468.3     274.6
======================================  ========  ========  ========  ===============

The reference falls by 31% from tt because the bias cell's unit current
falls by 30.5%, since the unit current follows rfac and the bias cell's
temperature correction lowers it when cold. The reference's own drain
voltage costs only 1.2% more than at tt, and doubling the enable switches
(Npen, Nnen) to 128 fins raises the reference by 0.5%. Every sink is a copy
of the reference, so at fixed codes the reference stays near 40% of the ring
current. The share falls because the ring needs 374.8 µA for 3.2 GHz at the
crossing, 14% less than at tt, while the reference has lost 31%, so the band
search settles at band 7 where tt uses band 4.

Attempts
--------

Each attempt below was made on a copy of the ring_tail netlist and run
through the same operating points. The share at the crossing is taken at
band 7 and 16 legs with vtop at the ring bench's 0.400 V, and the change of
the ring current at the start codes at tt, ss and ff. The last column is
the offset of pbf from pbias at ss (125 °C), which the reference's gate
current sets across Rpf and which the loop bench's start check holds under
0.1 mV.

==============================  =========  =====  ======================  ==========
Copy of ring_tail               Reference  Share  Ring current change at  pbf offset
                                when cold         tt, ss, ff (%)          at ss
                                (µA)                                      (mV)
==============================  =========  =====  ======================  ==========
As drawn, Npref 32, Nndia 160   109.5      29.3%  0, 0, 0                 0.083
Npen and Nnen at 128 fins       110.1      29.3%  +0.36, +0.64, +0.19     0.082
Npref 37, Nndia 160             126.0      29.8%  +12.4, +10.3, +13.5     0.096
Npref 36, Nndia 180             123.1      32.9%  -0.10, -0.17, -0.05     0.093
Npref 37, Nndia 185             126.4      33.8%  -0.12, -0.22, -0.06     0.096
Npref 38, Nndia 190             129.8      34.7%  -0.15, -0.26, -0.07     0.098
Npref 40, Nndia 200             136.5      36.6%  -0.20, -0.35, -0.10     0.104
==============================  =========  =====  ======================  ==========

A wider Npref alone raises every sink with the reference, so the share
stays where it was and the ring current rises by 10 to 14%. Scaling Npref
and its diode together keeps the diode at 1 µA a fin at tt, so the sinks and
the ring current hold within 0.35%.

Fix
---

The smallest change that holds the third is Npref at 37 fins with Nndia at
185 fins, which gives 126.4 µA and 33.8% at the crossing. The reference then
carries 184.3 µA at tt, 24.7 µA more. Its larger gate raises the pbf offset
at ss to 0.096 mV, close to the loop bench's 0.1 mV check, and 40 fins pass
that check no longer.

The change was first tried on the whole design in a branch (commit 951bda9
for the cell). make tail-blocks gave 184.3, 157.2 and 126.5 µA at tt, ss and
the crossing, with the filter settling unchanged (2.96, 4.97 and 4.47 µs),
and signoff sim of the loop bench at ss met every loop row with pbf
0.0958 mV from pbias at its start. Its CI run (.ci/run on a clean clone of
commit a7bc9df) met every row of the ring, quadrature, steps, window, model
and loop benches at every corner, but the ramp bench's tail deck at ff
(-40 °C) stopped at its first time point with "trouble with node
xbias.enb", so ramp_phase_step had no figure. The bias cell's enable
inverter is the node that the model bench's standby deck already starts
Newton from at its logic level at ff and -40 °C, and the ramp bench's tail
deck now does the same with a nodeset (commit 81943bc), which leaves the
node to be solved. signoff sim of the ramp bench at that commit then gives
ramp_phase_ui 0.03012, 0.01999 and 0.04701 at tt, ss and ff (0.03048,
0.02016 and 0.04731 with 32 fins in the CI run of commit e24442b), with
10 to 90% times of 3.80, 2.87 and 2.17 µs, and the cell carries 37 fins.
The CI run of commit 402de99, with this reference and the booster's source
switch (design failure note on the ramp node offset), meets every row at
tt, ss and ff.

Standby and pump sweeps of the model bench lost at ss and -40 °C
================================================================

Once the ring current deck ran at the crossings (design failure note "Ring
current deck of the model bench fails at the crossings"), the standby deck
stopped at ss_cold_high (working tree before commit 81fd034) and the pump
deck at ss_cold_low (commit 81fd034), both in ``tools/crossings.py
--crossing NAME --bench model`` on the schematic netlists. In the standby deck the operating
point and the first point of the vctrl sweep failed with "timestep too
small", trouble at xbias.enb, although the deck already starts that node at
its logic level. In the pump deck two sweeps stopped the same way, at
vctrl of 0.6 V and -0.04 V.

Cause
-----

The standby deck converged in a copy without the disabled ring_tail. The
tail's band switch nodes (bmu2, bmu3, bmbase, bms0 and bms1) are held by
leakage alone in standby. Between a 1 GΩ and a 100 GΩ shunt on every node
they moved from below 20 mV to between 0.28 and 0.68 V. No shunt can be used in
this deck, because its figure is the leakage on vctrl. With 10 GΩ the
leakage at vmid read -0.46 nA, against -6.9 pA without a shunt. A .nodeset
on every node from the point solved with 1 TΩ let the operating point
converge, and the sweep then stopped at 0.03 V. Newton reaches the point
with more iterations than the default (100 for the operating point, 50 for
a sweep point). With 1000 for both the standby deck ran through, 2000
gave the same table, and 500 stopped at 0.31 V.

Fix
---

Where the standby or pump deck stops, it runs again with
``.options itl1=1000 itl2=1000``, which only lets Newton iterate longer. The
limit is not set in the first deck, because at tt it made the two decks
62 s slower in all (signoff sim model at tt on commit 63243f3, against the
CI run of commit efc04c7), while their figures stayed the same to six
digits. Both decks ran at every crossing on commit eee71b2 (noise
datasheet, Section 6).

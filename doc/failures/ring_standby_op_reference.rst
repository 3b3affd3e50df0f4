Standby operating point lost at -40 °C
======================================

With its local reference raised to 160 µA, ring_tail first dropped the
reference's series enable switch, because a pmos switch with its source near
0.4 V dropped 48 mV at that current and cut Npref's current by 6% at ss. Nnoff then took
the whole reference current while en was low. The drift deck (bench/ring_drift.sp)
could no longer solve its -40 °C operating point with the oscillator disabled
at band 4, and every node went to NaN. The reference is cut again while en is
low, by a transmission gate of 64 fins a side (Npen and Nnen) that drops
about 20 mV. The -40 °C point stays fragile. Some later sizes of the tail
failed with the sparse solver and passed with KLU, the earlier tail fails
with KLU, and removing the three next-stage loads of the deck also made a
failing case pass. The ring bench, the drift deck and the noise budget all
converge with the final tail, and a deck that fails here is to be tried
with the other solver before the circuit is changed.

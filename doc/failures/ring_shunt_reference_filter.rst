Simulator shunt loaded the reference filter
===========================================

With the local reference of ring_tail on its filtered gate (pbf, 10 MΩ and
2 pF from pbias) and fast low, the ring bench ran with rshunt=1e9 as
before. The 1 GΩ shunt on pbf divided it against the filter resistor, so pbf
sat about 1% of its value (4 mV) below pbias, the reference carried more
current, and the ring at band 4, 16 legs and vmid ran at 3.215 GHz at tt
against 3.116 GHz with a 10 GΩ shunt in the same deck. The earlier tail,
whose reference sat on pbias itself, was not affected, and the tail of the
previous redesign ran every bench with its bypass closed. The ring decks now
use rshunt=1e10, which leaves an offset of about 0.4 mV on pbf, as the
restart deck already did at every corner.

Kick run shunt pulled the reference filter
==========================================

The kick run set a 1 Gohm shunt on every node so that its operating point
converges at -40 °C. The new ring_tail feeds its local reference's gate
through a 10 Mohm filter (pbf), and the shunt pulled pbf about 1% below
pbias, so the reference and the ring carried more current than in the
circuit. With the model bench's codes at tt the ring ran at 3.215 GHz with
the shunt and 3.115 GHz without it, and the tail term rose from 2.16 to
2.30 ps. The kick run now uses a 10 Gohm shunt, as the ring decks do.

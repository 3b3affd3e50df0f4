Simulator shunt loaded the pbias filter
=======================================

The restart deck (bench/ring_start.sp) solves its operating point with en
high, so the bypass of ring_tail's 10 Mohm pbias filter is open, and it
used rshunt=1e9 like the other ring decks. The 1 Gohm shunt on the filtered
node, with the gate and junction leakage, pulled it 8 mV below pbias, and
the ring ran at 3.45 GHz after a restart against 3.34 GHz from a normal
start. The deck runs at 25 °C only, where 1 Tohm on every node is enough for
the operating point, and with rshunt=1e12 the offset is 0.3 mV and the
restart frequency 3.34 GHz. The ring bench, the drift deck and the noise
budget start with en low, so the bypass is closed throughout their runs.

The deck no longer converges with 1 TΩ at -40 °C and now uses 10 GΩ at every
corner (design failure note "Restart deck operating point lost at -40 °C").

Ring fed by an ideal current stalls the time step at ff
=======================================================

The first ring fit drove the ring, its converters and divider inputs with an
ideal current source into vtop, with the tail left out. At tt this needed a
1 ps maximum step (at 2 ps ngspice stopped with "timestep too small" at
vtop), and at ff it stopped at 1 ps as well, at vtop. A pmos mirror of 320
fins in front of vtop moved the stop to the mirror's diode node, with the
trapezoidal and with the Gear method, and only a 0.5 ps step ran through, at
three times the CPU time.

The cause is the source, not the ring: vtop fed by a current alone has only
its wire load and the stages' own capacitance, while in vco it sits on the
tail's band switches. The fit now runs the whole oscillator, tail included,
with the 2 ps step of the ring bench, and steps its current by the band and
by a current drawn out of iprop. The vtop current is the sum of the band
switches' drain currents.

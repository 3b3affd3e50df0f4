Quadrature deck stops at the output gate with a 3 ps step
=========================================================

With the output gate held open from the start, a 3 ps maximum step stopped
the transient at 2.9 ns with "timestep too small", ngspice naming oen as the
troubled node, and a 10 ps maximum step stopped at 1.0 ns on the same node.
The deck uses the ring bench's 2 ps step, with which every run completed,
and oen carries its wire load.

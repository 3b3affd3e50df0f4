Resistor noise counted twice
============================

ngspice lists a resistor's noise in the noise plot as a total and again as
a component with the suffix _thermal, beside the _1overf component. The
first reading of the per-device vectors took every name without a known
MOSFET suffix as a device, so each resistor, the 10 Mohm ramp resistor of
ring_tail among them, was counted twice. A device total is now taken as a
vector that has a matching _1overf vector, which holds for transistors and
resistors alike.

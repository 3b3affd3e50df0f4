Leg ramp too fast at ff
=======================

With a 10 Mohm and 100 fF ramp filter in ring_tail, the ramp bench gave
0.064 UI of output phase step at ff against the 0.06 UI limit, while tt and
ss stayed at 0.045 and 0.034 UI. At ff rfac and cfac of 0.8 shorten the
filter to 0.64 of its typical time constant, and the leg step is 35 MHz
against 24 MHz at tt. The loop's higher K_I at ff does not make up for
both.

The error follows the ramp's steepest rate, about the leg step over the
time constant times N/K_I, so it falls nearly in inverse proportion to the
time constant. The ramp resistor is now 12 Mohm, and the ramp bench gives
0.038, 0.028 and 0.055 UI at tt, ss and ff with it (signoff sim ramp,
schematic netlists). The ramp is 1.2 times longer, 3.11 µs from 10% to 90%
at tt.

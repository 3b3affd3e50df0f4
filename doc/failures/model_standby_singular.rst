Standby leakage deck singular with vtop held at 0 V
===================================================

The deck that measures the leakage on vctrl in standby held the tail's vtop
at 0 V with a voltage source, while the tail's own enable-low pull-down also
tied vtop to ground. ngspice reported a singular matrix at that pull-down
(n.xts.nnvt) and the source's branch, and the bench stopped on it. vtop now
goes to ground through 1 MΩ, and the pull-down holds it. The same deck does
not find an operating point with the comparators' clock held high, so the
leakage is taken with the clock low.

A singular matrix reported during gmin stepping of a deck that then
converges (the whole oscillator at ff, at a divider node) is not a failure,
so the bench no longer stops on that message alone. A run that does fail
afterwards is caught by its abort or time-step message, and a short or
missing waveform by the measurement.

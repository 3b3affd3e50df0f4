Quadrature nominal run not settled at ss
========================================

The nominal run first had one fixed length, 4.4 ns restarted from the end of
the start run, which settled at tt. At ss, where rfac and cfac of 1.2 slow
the converters' input bias, the error read -0.345° over 2.0 to 3.2 ns and
-0.164° over 3.2 to 4.4 ns, and the bench stopped on its 0.05° settling
check. The nominal run now repeats in rounds of 4.4 ns, each restarted from
the last, until the two halves agree within 0.05°, for at most four rounds.
ss settles in the second round (-0.027° then -0.000°).

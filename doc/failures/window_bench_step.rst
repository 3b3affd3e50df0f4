Comparator decks stop above a 2 ps step
=======================================

The window bench's comparator deck was first tried with a larger maximum
step to save CPU time, since the comparators sit idle for much of each
reference cycle. With 4 ps, a deck at tt with 100 mV of delvtrand on one
zeroing switch stopped with "tran simulation(s) aborted" within its first
nanosecond, and at ff a deck of two windows stopped the same way with 3 ps. The
decks that ran through at 3 and 4 ps gave the same trip points as at 2 ps
within 0.02 mV. Every comparator deck of the bench now runs at 2 ps, which
makes it the longest part of the bench.

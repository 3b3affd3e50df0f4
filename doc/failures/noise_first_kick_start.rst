First kick inside the ring's start at ss
========================================

With the ring_tail of commit 84feee6 the model bench at ss gave a ring term
of 2.00 ps, against 1.42 ps with the earlier tail, and a kick fit residual of
97 fs. One kick, the first, gave -6380 s/C where its neighbours gave -800
and -1700. Its edges before the kick came from a ring that had not settled:
the period was 316.8 ps at 2 ns and 313.9 ps at 2.9 ns, against 313.6 ps
later in the run, and the local linear period of the fit cannot follow that
bend. The kicks now start at 5 ns instead of 3.2 ns.

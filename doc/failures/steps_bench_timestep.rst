Steps bench stopped at ff with a 4 ps step
==========================================

A 4 ps step would have cut the steps bench's CPU time by about a fifth, and
at tt it gave the same narrowest pulse as 3 ps (47.66% against 47.64% in a
band_down run). At ff the standby run stopped at 6.89 ns with "Timestep too
small", trouble with node xbias.enb, shortly before the outputs reopen. The
bench runs every corner at 3 ps, at which the ff runs complete.

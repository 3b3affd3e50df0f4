Settling run stopped at the PFD's release with a longer step
============================================================

The settling run puts only the PFD, pumps, comparators, thresholds and bias
on transistors, so a maximum time step of 10 ps or 25 ps was tried in place
of the whole run's 6 ps, to shorten it. At tt both stopped with "timestep
too small, cause unrecorded", at 1.52 ns with 10 ps and within the first
25 ps with 25 ps. The saved nodes show the PFD's internal nodes switching
at 1.52 ns, as the controller releases pfd_rst on the first falling
reference edge, and the fitted views' nodes there are smooth. The same
place stops the whole transistor run at ff. The settling run keeps the
harness's 6 ps maximum step, which costs it about 9 minutes of CPU at tt.
At ff it stopped in the same way at 6.66 ns even with 6 ps, so the loop
bench runs every deck at ff with a maximum step of 3 ps.

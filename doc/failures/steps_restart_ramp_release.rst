.. ----------------------------------------------------------------------------
.. steps_restart_ramp_release.rst: discharged restart at ff
.. ----------------------------------------------------------------------------

Discharged restart read through the ramp release
================================================

In the CI run of commit efc04c7 the steps bench gave restart_discharged_ns
of 12.22 ns at ff, against 1.271 ns at tt and 1.691 ns at ss. The short
standby and latched restarts at ff took 0.86 ns, and the earlier ring_tail
had restarted from discharged nodes at ff in 0.92 ns.

Cause
-----

The ring was not slow to settle. In the I tap waveform saved by that run,
every period from 0.93 ns after osc_en up to the standby entry lies within
1.1% of the final period. The restart window ran from the osc_en rise to its
fall 16 ns later, and the settled period was the median of the last four
periods before the fall. The window therefore held the Locked edge (out_en
and ramp rise), the ramped leg and the standby entry, where out_en and ramp
fall at the same edge. When ramp falls, the boost gates gbn and gbp, which
sit at 0 V and at the supply while ramp is high, are connected to nsum and
tsum, and the bypass joins nramp to nsum. The sink current drops for about
0.3 ns, so one period of the ring is stretched by 2.20% and the next by
1.86%. The 2% criterion then placed the settling after them, 12.22 ns after
osc_en. The same stretch is 1.65% at tt and 1.41% at ss, inside the
tolerance, which is why only ff was affected.

The tail nodes were not saved by the bench, so the ff standby deck of that
run was copied and run again with ngspice outside signoff, unchanged apart
from its include paths (netlists of commit efc04c7, 63 s of CPU). The table
below gives the nodes at the ramp release, where rampb rises from 13.03 ns.

=========  ===========  ============  =======
Node       Before (mV)  Extreme (mV)  At (ns)
=========  ===========  ============  =======
nsum       399.4        298.2         13.06
tsum       380.3        501.9         13.07
nramp      396.0        380.0         13.14
iprop      355.2        359.2         13.17
vtop       398.4        393.5         13.19
=========  ===========  ============  =======

nsum is back within 0.2 mV by 14 ns. During the restart itself pbf, pbias,
nbl, nref, nbias and vctrl move by less than 0.03 mV from 2 to 6 ns after
osc_en, nsum and nramp are settled 2 ns after it, and the mean of vtop over
one period is within 1 mV of its final value 1 ns after it. No tail node
drifts through the restart.

Fix
---

Each restart window now ends at the first change of band, legs or ramp
after its osc_en rise, or at the end of the window if that comes first. The
settled period is then the one at the codes that the ring restarted with.
The discharged restart is judged up to the Locked edge, 6 ns after osc_en.
The short standby and latched restarts have no code change in their
windows and are unchanged. The table below gives the steps bench at
commit 162df8a (`signoff sim signoff/devon_quad.toml steps --corner X`,
schematic netlists).

=========================  =========  =========  =========
Figure                     tt         ss         ff
=========================  =========  =========  =========
restart_discharged_ns      1.271      1.691      0.926
restart_short_ns           1.048      1.128      0.863
restart_latched_ns         1.048      1.132      0.864
restart_ns (slowest)       1.271      1.691      0.926
=========================  =========  =========  =========

The circuit is not changed. ramp and out_en are the same controller signal
(lock_seen), so every ramp release comes with the output gate closing, and
the standby run judges the outputs across that edge (49.27% at ff).

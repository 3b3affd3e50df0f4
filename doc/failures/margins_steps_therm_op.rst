Steps bench thermometer case fails its operating point
======================================================

With cwire doubled to 0.30 fF, the thermometer case of the steps bench at
ss stopped before its first time step. Dynamic gmin stepping, true gmin
stepping and source stepping all failed, and the transient fallback ended
with "timestep too small" at node xbias.enb. The same stop was met with
the default 0.15 fF at the ff_hot_low and ss_rc_low crossings (Corner
crossings, Section 7). The standby and restart cases at ss ran (narrowest
pulse 48.19%, restart 1.712 ns).

The case starts from the standby run's node voltages 50 ps before the
ramped leg. They are written as .ic lines without uic, so the operating
point holds 168 nodes at those values and solves the rest. The rest were
the bench's lines and drivers, the ramp switch drive and every divider
node, in the four div2_tspc stages on the taps, the clock inverter and
both div2_static stages. pfd_rst is low in this case, so the dividers run.
In the operating point their clocks are frozen at the snapshot's phase
(tap4 at 0.505 V of 0.665 V) and their dynamic nodes are held by the
1 GΩ shunt alone. The first Newton solve gave NaN on every node, and every
deck of this bench needed gmin stepping at tt, ss and ff before this
change. Here gmin stepping stopped at 2.01 nS and source stepping at 17.8%
of the supply, where the branch that each followed came to an end.
xbias.enb is only the first unknown in ngspice's node order. It is the
output of the enable inverter in bias_cgm, held at 46 µV by its own .ic,
and every node was NaN when it was named. At 0.15 fF the same case at ss
already needed source stepping after both gmin steppings had failed.

Copies of the written deck were run alone in a scratch folder, with the
transient cut to 30 ps. Each copy holds what the written deck holds, with
the change named. Held values come from the standby snapshot or from the
operating point that the second copy reached. Their operating points are
listed below.

=======================================================  ===========  ============================
Copy                                                     Held values  Operating point
=======================================================  ===========  ============================
as written                                                            fails
bias_cgm nodes left free                                              source stepping
div2_tspc nodes held                                     second copy  dynamic gmin stepping
div2_static, clock inverter, driver and ramp drive held  second copy  dynamic gmin stepping
every divider node held                                  snapshot     dynamic gmin stepping, 4.5 s
every node held                                          second copy  first Newton solve, 0.3 s
=======================================================  ===========  ============================

A .nodeset on the divider nodes instead of .ic did not help. The snapshot
now keeps the divider nodes, and a run holds them where it starts with
pfd_rst at its level in the snapshot, which is the thermometer case. The
band cases start in reset, which sets the dividers, so their decks are
unchanged. The lines, drivers and ramp switch drive are still solved, since
their levels may differ from the snapshot's.

The steps bench was run with the default load at tt, ss and ff before and
after the change (signoff sim steps --corner X, schematic netlists). Only
therm.sp changed, and every figure but the CPU time is the same at every
corner, as listed below. Read from the saved waveforms, the thermometer pulse moved by at most
0.0002 points. The thermometer deck's operating point now converges in the
first Newton solve at tt and ff and by dynamic gmin stepping at ss.

=====================  ======  ======  ======  ======  ======  ======
Figure                 tt      tt      ss      ss      ff      ff
                       before  after   before  after   before  after
=====================  ======  ======  ======  ======  ======  ======
standby_pulse_pct      49.00   49.00   48.45   48.45   49.36   49.36
therm_pulse_pct        49.05   49.05   48.72   48.72   49.25   49.25
band_up_pulse_pct      48.16   48.16   47.79   47.79   48.54   48.54
band_down_pulse_pct    47.48   47.48   47.08   47.08   48.04   48.04
min_pulse_pct          47.48   47.48   47.08   47.08   48.04   48.04
partial_pulses         0       0       0       0       0       0
restart_discharged_ns  1.258   1.258   1.679   1.679   0.9167  0.9167
restart_short_ns       1.040   1.040   1.118   1.118   0.858   0.858
restart_latched_ns     1.041   1.041   1.122   1.122   0.858   0.858
restart_ns             1.258   1.258   1.679   1.679   0.9167  0.9167
=====================  ======  ======  ======  ======  ======  ======

With cwire at 0.30 fF the bench now runs at ss (signoff sim steps --corner
ss --at cwire=0.3f). It gives a narrowest pulse of 46.73% (band_down) and a
slowest restart of 1.712 ns, with 48.47% in the thermometer case. At the
ss_rc_low crossing (tools/crossings.py --crossing ss_rc_low --bench steps)
it gives 46.98%, and the thermometer case converges in the first Newton
solve there.

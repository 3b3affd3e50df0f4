Ramp node offset at ss and 125 °C
=================================

In the ramp bench at ss the tail's current with ramp high settled 0.81 µA
above its value once ramp fell (467.46 against 466.65 µA), so the leg sum
through the 1.2 MΩ ramp resistor carried an offset that the bypass removed
on closing. At tt the two agree within 0.12 µA, the rest of the ramp. The
bench scales each ramped leg by the step with ramp low, so at ss its leg
reaches 1.21 of itself and the 10 to 90% time reads 2.91 µs against about
4.8 µs from the filter alone. The phase error at ss (0.022 UI) takes the
larger ramped step and so is not understated. The offset was first put down
to junction leakage of the 96-fin bypass pair into nramp.

Cause
-----

An operating point of ring_tail with bias_cgm at ss and 125 °C (band 7,
20 legs, vctrl at 0.475 vdd, vtop at 0.55 vdd, fast low), once with ramp
high and once with ramp low, was run outside the tree on a copy of the
netlist of commit 774f1a3 in which every device on nramp reaches it through
its own 0 V source. It gives a ring current 0.85 µA higher with ramp high,
as the ramp bench does. The figures that explain it are listed below.

============================================  ==============  ==============
Figure at ss, 125 °C                          ramp high       ramp low
============================================  ==============  ==============
Ring current (µA)                             485.29          484.44
Booster pmos Nptbst, 384 fins (µA)            0.824           796.3
Booster nmos Nnbst, 288 fins (µA)             0.068           796.3
Sum diode Nnsdia against mirror Nptmir (µA)   66.88, 66.19    66.36, 66.36
nsum (V)                                      0.43863         0.43770
nramp below nsum (mV)                         0.12            0.00
Current into the bypass nmos Nnbyp (nA)       0.095
Current into the bypass pmos Npbyp (nA)       -0.004
============================================  ==============  ==============

The offset comes from nsum, not from nramp. With ramp high the booster is
off by its gates, and the channel leakage of the 384-fin pmos Nptbst
(0.82 µA at ss and 125 °C, 17 nA at tt) flows into the sum diode. The diode
then carries 0.69 µA more than the mirror gives it, nsum rises by 0.93 mV,
and Nnsink, which follows nsum through Rramp, sinks 0.41 µA more. The model
cards give the FinFETs no junction area, so the bypass pair has no junction
leakage. The gate current of Nnbyp (0.1 nA at tt and at ss) pulls nramp
0.12 mV below nsum, which lowers the ring current by about 0.17 µA at both
corners and accounts for the small offset at tt.

Attempts
--------

Two copies of the cell were tried first in the same operating points and in
the leg deck (tail_leg_tb) at tt and at the slow and cold crossing with
passives high.

========================================  ================  ============  ============
Copy of ring_tail                         High minus low    Leg to 98%,   Leg step at
                                          at ss (µA)        tt, cold      tt (µA)
                                                            (ns)
========================================  ================  ============  ============
As drawn                                  0.85              1.18, 1.97    5.80
Nptdia, Nptmir and Nptbst at l=80n        0.22              1.25, 2.02    5.55
Booster halved (Nptbst 192, Nnbst 144)    0.21              1.67, 2.69    5.80
========================================  ================  ============  ============

Either cuts the offset to about a twentieth of a leg. The longer sum mirror
keeps the leg step fast but makes each leg 4% smaller at tt, which moves the
leg register and the loop's presets, and the halved booster slows the step
with ramp low by 40% at tt. Neither was made.

Stacked booster switch
----------------------

The third attempt places a pmos switch in series with Nptbst, off while ramp
is high, so that the off booster leaks through a stack. The copies were made
from the netlist of commit eb24c0e, which carries the reference of 37 fins.
Its drawn cell gives an offset of 0.75 µA at ss and 125 °C (539.80 against
539.05 µA, same codes and vtop as above) with 0.82 µA from Nptbst. The table
gives the operating points of the copies at ss and 125 °C. The leakage is
that of Nptbst with ramp high, and the last column is the ring current with
ramp low, which a change of the booster's ratio moves.

==============================================  ==========  ==========  ===========
Copy of ring_tail, switch under Nptbst          Nptbst off  High minus  Ring current,
                                                (µA)        low (µA)    ramp low (µA)
==============================================  ==========  ==========  ===========
As drawn, no switch                             0.819       0.75        539.05
384 fins, l=20n, at the drain, alone            0.536       5.78        533.60
384 fins, l=20n, at the source, alone           0.529       21.90       517.46
384 fins, l=20n, at the drain, with matching    0.537       0.35        533.15
96 fins, l=20n, at the source, with matching    0.256       -0.04       525.97
192 fins, l=20n, at the source, with matching   0.390       0.13        534.02
384 fins, l=20n, at the source, with matching   0.529       0.33        536.86
288 fins, l=40n, at the source, with matching   0.343       0.05        534.47
384 fins, l=40n, at the source, with matching   0.402       0.14        535.83
480 fins, l=40n, at the source, with matching   0.448       0.20        536.57
384 fins, l=20n, matching, source held at vss   0.002       -0.47       536.86
==============================================  ==========  ==========  ===========

A 384-fin switch at l=20n drops 26 mV at the source and 38 mV at the drain
while ramp is low at ss. Under the booster alone it stops the booster from
carrying twelve times the mirror, and the ramp-low level moves by more than
a leg. In the rows marked matching, an always-on switch of a twelfth of the
size sits in the same place under Nptmir, and at the source also under
Nptdia, which repeats the drop and holds the ratio. A narrower switch leaks
less but drops more and leaves the sum mirror less headroom. The copies
that keep the leg within a few per cent cut the leakage by a factor of 1.5
to 2.4, and the 96-fin switch, which cuts it by 3.2, costs 15% of the leg
at ss.

The last row holds the booster's source at vss while ramp is high, so Nptbst
leaks nothing into nsum. Its offset of -0.47 µA comes from the rest of the
booster. With ramp high the gate switch Npbgp passes 0.15 µA from gbp (held
at vdd) into tsum, Nnbgn takes 0.06 µA from nsum to gbn (held at vss), and
Nnbst leaks 0.07 µA out of nsum. The stacked Nptbst roughly balances these,
so the offset at ss passes through zero near 0.3 µA of booster leakage.
The 384 and 480-fin copies at l=40n keep the offset of the drawn cell at tt
and ff (-0.18 and -0.22 µA against -0.17 and -0.22 µA).

The leg deck was run on three of the matching copies at tt, at ss with
passives high (125 °C, rfac = cfac = 1.2, as make tail-blocks runs it) and at
the slow and cold crossing. The figures are given below.

==============================================  ====================  ====================
Copy of ring_tail                               Leg step (µA), tt,    Leg to 98% (ns),
                                                ss, cold              tt, ss, cold
==============================================  ====================  ====================
As drawn                                        5.793, 3.879, 4.049   1.185, 2.050, 1.969
96 fins, l=20n, with matching                   5.529, 3.303, 3.950   1.219, 2.104, 2.003
192 fins, l=20n, with matching                  5.698, 3.677, 4.022   1.201, 2.077, 1.986
384 fins, l=40n, with matching                  5.742, 3.755, 4.039   1.196, 2.069, 1.981
==============================================  ====================  ====================

The leg step is set by the headroom of the sum mirror, and it is the hot ss
case that loses most. The operating points and leg decks were run outside
the tree with ngspice on the copies, at about 0.4 s and 8 to 105 s of CPU a
run.

Fix
---

The cell carries the 384-fin, l=40n copy (commit 9f8b28f). Nptbsw (384 fins,
l=40n, as Nptbst) connects the booster's source to vdd while ramp is low,
and Nptdsw and Nptmsw (32 fins, l=40n, gates at vss) are placed under
Nptdia and Nptmir. At ss and 125 °C the switch drops 36 mV while ramp is
low (23 mV at tt, 12 mV at ff), and the offset falls from 0.75 to 0.14 µA,
under a twentieth of the ss leg. The figures of the tree's cell at that
commit are listed below.

===========================================  ===========  ===========  ===============
Figure (make tail-blocks, commit 9f8b28f)    tt           ss           ss, -40 °C,
                                                                       0.665 V, 1.2
===========================================  ===========  ===========  ===============
Reference current (µA)                       184.3        157.2        126.5
pbf within 0.1 mV of final pbias (µs)        2.96         4.97         4.47
Leg step at vtop, ramp low (µA)              5.74         3.75         4.04
Leg step to 98%, ramp low (ns)               1.20         2.07         1.98
===========================================  ===========  ===========  ===============

The filter figures are those of the drawn cell. The leg step is 0.9%, 3.2%
and 0.3% smaller and 0.6 to 1.0% slower. make tail-blocks took 43 minutes
of CPU for the six decks.

signoff sim of the ramp bench at commit 9f8b28f gives the figures below,
against those of commit 81943bc.

=========================  ===================  ===================  ===================
Figure                     tt                   ss                   ff
=========================  ===================  ===================  ===================
ramp_phase_ui              0.02988 (0.03012)    0.01639 (0.01999)    0.04542 (0.04701)
ramp_rise_us               3.866 (3.80)         4.361 (2.87)         2.353 (2.17)
leg_step_mhz               21.78 (21.87)        12.08 (12.87)        34.20 (34.50)
Tail leg (µA)              5.603 (5.646)        4.044 (3.627)        7.934 (7.817)
cpu_s                      193                  289                  153
=========================  ===================  ===================  ===================

At ss the ramped current now ends 0.13 µA above its ramp-low value (0.77 µA
before), and the 10 to 90% time of 4.36 µs is close to the 4.8 µs of the
filter alone. The tail leg at ss was understated by the offset before, so
the bench's kick falls from 402 to 340 MHz and the damping from 1.45 to
1.22. The ring deck's leg step at ss is 6.1% smaller, more than the leg
deck shows, since the ramp bench runs band 7 with 20 legs at rfac = 1.0,
where the sum carries more current. At ff the ramp-high end lies 0.11 µA
below the ramp-low value (0.05 µA above before), which lengthens the 10 to
90% time to 2.35 µs.

signoff sim of the loop bench at ss at commit 9f8b28f met every loop row.
It gives a lock error of 7.08 ps, a reference spur of -42.27 dBc, 0.913 mW,
a model agreement of 4.75%, one thermometer step, no count or sign errors
and pbf 0.0958 mV from pbias at its start. The CI run of commit e24442b
(reference of 32 fins, no switch) gave 10.16 ps, -42.63 dBc, 0.902 mW and
3.66% there. The loop bench took 20.8 minutes of wall time and 1318 s of
CPU on two cores.

signoff sim of the loop bench at ff at the same commit also met every loop
row, with a lock error of 1.50 ps, -43.71 dBc, 0.985 mW and a model
agreement of 9.22%, in 39.9 minutes of wall time and 2536 s of CPU.

The operating point with ramp low at ff (-40 °C) did not converge from
scratch on the tree's netlist, while the same circuit with its devices in
another order (the copy) did. The ramp and loop benches at ff converged.
The CI run of commit 402de99 carries the new cell and meets every row at
tt, ss and ff. Its ramp bench gives 0.02988, 0.01674 and 0.04539 UI with
10 to 90% times of 3.87, 4.36 and 2.35 µs.

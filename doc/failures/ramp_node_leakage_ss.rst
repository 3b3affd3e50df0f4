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

Fix
---

Two copies of the cell were tried in the same operating points and in the
leg deck (tail_leg_tb) at tt and at the slow and cold crossing with passives
high.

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
with ramp low by 40% at tt. Neither is made, since the fits and presets of
the loop rest on the drawn cell. Without a cell change the offset is a fixed
shift of about a fifth of a leg whenever ramp is high, which builds up
through the ramp filter when ramp first rises at Locked and leaves later
ramped legs unchanged. The ramp bench counts it in the leg because it takes
the leg's start with ramp high and its end after the bypass closes, with
ramp low. Taking both ends with ramp high would remove it from the bench.

.. ----------------------------------------------------------------------------
.. ring_ramp_rise_step.rst: tail current step at the ramp rise
.. ----------------------------------------------------------------------------

Tail current step at the ramp rise
==================================

When the controller raised ramp, at the first Locked and at every relock
after standby, the current of ring_tail into vtop stepped down by 4.63 µA
at tt and then recovered with the ramp filter's time constant. That is 0.83
of the ramp bench's leg at tt (5.61 µA, 21.8 MHz), so about 18 MHz at
3.2 GHz. Scaled from the ramp bench's unramped_phase_ui of 0.39 UI for a
whole leg, such a step moves the output phase by about 0.3 UI (100 ps),
as wide as the lock window (±75 ps at ff to ±145 ps at ss). A closed-loop
run on transistors left its PFD window after the ramp rise. That run is not
recorded in the project, and its figures are not repeated here. The ramp
bench holds ramp high from its operating point and never raises it, so it
did not show the step.

Cause
-----

ramp drove an inverter to rampb and a second one to rampd. rampb turned
Nnbyp off and rampd turned Npbyp off, and the same rampd also switched the
booster's pmos gate and source switches (Npbgp, Npbgn, Nnbgno and the
384-fin Nptbsw), so rampd rose slowly. While it rose, the booster's pmos
was cut while its nmos Nnbst still sank current from nsum, and nsum fell
by about 0.4 V for a few hundred picoseconds. The pmos half of the bypass
was still partly on, so Cramp followed nsum and nramp lost 3.7 mV. The sink
Nnsink then took less current out of iprop until Rramp and Cramp
recovered.

The tail deck (bench/blocks/tail_ramp_tb.sp) shows it. It holds vtop at the
ring's own mean vtop at the same codes, raises ramp 20 ns into the run and
lowers it 120 ns later (Ring oscillator, Section 5.1). It was run with
ngspice in the folder layout and with the header of make tail-blocks, on the
ring_tail netlist of commit 21a12d9, and the table gives its figures.

==========================================  ===========  ===========  ===============
Cell of commit 21a12d9, tail deck           tt           ss           ss, -40 °C,
                                                                      0.665 V, 1.2
==========================================  ===========  ===========  ===============
Tail current, ramp low (µA)                 425.86       468.75       394.68
Step 5 ns after the rise (µA)               -4.63        -4.37        -2.68
Step 100 ns after the rise (µA)             -4.36        -4.17        -2.58
nramp 5 ns after the rise (mV)              -3.66        -4.42        -1.83
nsum, lowest within 5 ns of the rise (mV)   -401.1       -390.1       -400.2
Largest dip within 5 ns of the fall (µA)    -17.35       -10.01       -9.21
Change 20 ns after the fall (µA)            +4.30        +4.13        +2.55
==========================================  ===========  ===========  ===============

The change after the fall only undoes what was left of the rise step.

Fix
---

The bypass now opens before the booster is cut. rampb still drives Nnbyp.
A new 4-fin inverter makes rampp from rampb and drives Npbyp alone, a 2-fin
inverter makes boostb from rampp for the switches that rampb drove (Nnbgp,
Npbgpo, Nnbgn), and the existing 4-fin inverter now takes boostb and drives
the switches that rampd drove apart from Npbyp, as boostd. Each new net
carries its wire load. At tt rampp follows rampb by 19 ps and boostb follows
rampp by 16 ps, and nsum reaches its lowest point 0.2 ns after ramp, with
Cramp already behind Rramp. The table gives make tail-blocks at commit
7e0fc5f, whose ring_tail is that of commit ebf8774.

==========================================  ===========  ===========  ===============
Present cell, tail deck                     tt           ss           ss, -40 °C,
                                                                      0.665 V, 1.2
==========================================  ===========  ===========  ===============
Step 5 ns after the rise (µA)               +0.046       +0.095       -0.004
Step 100 ns after the rise (µA)             +0.033       +0.096       -0.011
nramp 5 ns after the rise (mV)              +0.036       +0.096       -0.002
Largest dip within 5 ns of the fall (µA)    -24.18       -15.07       -15.45
Change 20 ns after the fall (µA)            -0.036       -0.099       +0.007
==========================================  ===========  ===========  ===============

What is left at the rise is the bypass's own charge injection. In a copy
of the deck with the oscillator taken out, vtop set to the first run's
value and a 1 ps step (tt, ngspice outside the target), nramp moves by
-0.42 mV as Nnbyp turns off and by +0.49 mV as Npbyp follows, both before
nsum falls, and the dip of nsum then reaches nramp through Rramp alone
(about -0.03 mV). At ff and -40 °C, run the same way outside the target,
the nmos half injects more than the pmos half returns, and the step is
-0.43 µA against -1.38 µA with the earlier cell (Ring oscillator,
Section 5.1). At the fall the bypass now closes before the booster
returns, so the booster's gates share their charge with nsum and tsum while
nramp is joined to them. The dip is deeper than before, but it is over
within 3 ns at every case and leaves no step.

The ramp bench and the steps bench were run again on the present cell at
tt, ss and ff, and on the cell of commit 21a12d9 where a figure moved
(Tracking window and leg ramp, Section 4, and Output converters, dividers
and PFD, Section 6). The ramp bench never raises ramp and moved by less
than 0.0004 UI. min_pulse_pct fell by 0.02 points at tt and 0.06 at ss and
rose by 0.12 at ff, because the ring no longer slows after the Locked edge
and stands at another phase when the band steps come.

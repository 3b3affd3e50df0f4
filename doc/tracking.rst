.. ----------------------------------------------------------------------------
.. tracking.rst: tracking window and leg ramp datasheet
.. ----------------------------------------------------------------------------

Tracking window and leg ramp
============================

1. Design
---------

Two auto-zeroed comparators (comparator) sample vctrl at each rising
reference edge, the high one against vhigh and the low one against vlow of
the thresholds ladder. The ladder is made of ideal resistors, spread by rfac,
with taps at 0.70 vdd (vhigh), 0.475 vdd (vmid) and 0.25 vdd (vlow), so the
window between the taps is 0.45 vdd at every corner. When vctrl leaves the
window the tracking logic (ctrl_track) adds or removes one thermometer leg,
and the loop then pulls vctrl back by the shift that one leg causes, which
is the leg's frequency step divided by the fine gain K_VV.

The tracking has hysteresis only while that shift is smaller than the window
between the two trip points. A window of less than one shift would make the
code hunt between two legs, so the window must hold at least 1.5 legs at
every corner with the comparators' offsets taken off.

Once the loop has locked, ramp is high and each leg's current passes through
the 1 MΩ and 1.5 pF filter in ring_tail (1.5 µs at tt), so the ring's
frequency moves exponentially towards the new leg. The integral path
follows the ramp with a phase error of about R·N/K_I for a ramp rate R, so
the filter bounds the output phase step of a leg. The limit is 0.06 UI, one
UI being a period at 3.2 GHz.

2. Window bench
---------------

2.1 Method
~~~~~~~~~~

The window bench (python3 bench/window/run.py, a command bench with the
oscillator's cells and both comparator cells) runs at tt, ss and ff. It
takes the band, legs and pump code of its corner from the loop's preset
table (bench/loop/presets.csv). A corner without a row takes the tt row and
the bench prints a note saying so.

The vctrl shift of one leg is measured on the whole oscillator (spice/vco.sp
with bias_cgm) at the preset band and legs, with ramp low. One transient
steps vctrl from vmid to vmid + 30 mV and vmid − 30 mV, then adds one leg
at vmid. Each level's frequency is taken from an even number of I tap
periods after it has settled. The fine gain is the slope between the two
outer levels of vctrl, the leg step is the change from the first level to
the last, and their ratio is the shift.

The comparators run in one deck of 22 windows: a nominal window, a check
window and one window for each of the 20 seeds (1 to 20). Each window has
its own ladder, its own two-inverter reference buffer from a 400 MHz edge
with 20 ps slopes, a logic inverter on each comparator output, and a
vctrl node for each comparator held on 2.5 pF through 20 Ω, which settles
a step within 0.5 ns. The comparators zero and decide exactly as in the
loop. Every transistor instance of both comparators gets a threshold
offset through the BSIM-CMG instance parameter delvtrand, drawn from a
normal distribution with a sigma of 15 mV / √(nfin · l / 20 nm), in the
netlist's device order. The high comparator of seed s draws from the
generator seeded with s and the low one from s + 1000 (numpy default_rng).
The ladder has no transistors.

Each comparator's input is searched by successive approximation, one
decision a reference cycle, starting at its nominal tap and moving by 8,
4, 2, 1 and 0.5 mV, so that six decisions place the trip point within
±0.25 mV over a range of ±15.75 mV. The deck takes its operating point with
the reference low, so the comparators start zeroed, and the first reference
edge comes at 0.1 ns, since every node holds its operating point until
then. Each decision is read
2 ns after its edge and the next level is applied then, while both
comparators zero. The decision kept is the output just before the next
edge, which the controller would sample, and a decision that changed after
the read is counted and printed. A trip that lies outside the searched
range fails the bench.

A comparator's trip is taken midway between the lowest level it decided
above its threshold and the highest level below that which it decided
below. For each seed the effective window is vhigh − vlow, from the ladder
taps in the run, less the magnitudes of both comparators' trip offsets, so
that each offset is taken with the sign that narrows the window. The bench
prints the narrowest window over the seeds, in legs.

The check window puts 100 mV of delvtrand on the first zeroing nmos (Nz1n)
of both comparators, a device whose shift the zeroing does not cancel,
because it changes the charge that the switch leaves on the first stage.
A device that the offset did not reach would repeat the nominal decisions
exactly, so the bench fails unless both trips move from the nominal
window's by at least one step of the search (0.5 mV).

2.2 Figures
~~~~~~~~~~~

The bench prints the figures below.

=========================  ====================================================
Figure                     Definition
=========================  ====================================================
window_steps               narrowest effective window over the 20 seeds, in legs
nominal_steps              window of the nominal comparators, in legs
leg_shift_mv               vctrl shift of one leg at vmid
fine_gain_mhz_per_v        K_VV at vmid, from vmid ± 30 mV
leg_step_mhz               frequency step of the leg above the preset
cpu_s                      CPU time of the bench's ngspice runs
=========================  ====================================================

Its other lines give the preset codes, the ring frequency at vmid, each
seed's trip offsets and window, the worst seed, and the check window's
trip shifts.

3. Ramp bench
-------------

A whole microsecond of the closed loop on transistors would take about two
hours of CPU, so the ramp bench (python3 bench/ramp/run.py) runs three
shorter parts at its corner and the preset codes:

1. the whole oscillator on transistors, the same four levels as the window
   bench, which give K_VV, the leg step and the ring's mean vtop,
2. the tail (ring_tail) alone on transistors with vtop held at that vtop,
   ramp high throughout, the proportional pump (cp_prop) on its iprop and
   the integral pump (cp_int) into a source at vmid. The pumps are switched
   on in turn, then one leg is switched on and the run goes on for six
   filter time constants (9 µs at tt), after which ramp falls so that the
   leg's final current is reached at once,
3. the linear loop of the closed-loop datasheet (Closed loop, Section 1),
   with the detector and pumps taken as their averages over a reference
   cycle, driven by the ring frequency that the tail's current gives
   through the ramp.

Part 2 is run a second time with the next leg switched on 6000 ns after the
first, the controller's default hold-off once locked, so that the second
ramp starts while the first one is still a few per cent short at ss. The
same loop gives the phase error of the two legs in a row, each leg's
current turned into frequency with the first leg's scale.

The tail's current through the ramp is turned into frequency with the leg
step of part 1, scaled by the share of the leg's current reached at each
time. The proportional kick Δf_kick is the tail's current change with the
proportional pump on, turned into frequency with the same scale. K_I is
K_VV · I_I / C_I with the mean of the integral pump's up and down currents
and C_I = 2.5 pF · cfac. The figure is therefore the loop model's response
to a ring frequency trajectory measured on transistors, and not a closed
loop on transistors. The current-to-frequency scale is linear, which holds
within a few per cent over the 0.8% frequency change of a leg and is
coarser for the proportional kick.

The bench prints the figures below.

=========================  ====================================================
Figure                     Definition
=========================  ====================================================
ramp_phase_ui              largest output phase error while the leg ramps, in
                           output periods
ramp_two_steps_ui          the same for two legs 6000 ns apart
unramped_phase_ui          the same for the leg switched at once
ramp_rise_us               10% to 90% time of the leg's current, ramp high
leg_step_mhz               frequency step of the leg above the preset
fine_gain_mhz_per_v        K_VV at vmid
kick_mhz                   Δf_kick at the preset pump code
integral_pump_ua           I_I at the preset pump code
natural_mhz                natural frequency of the loop
damping                    damping of the loop
cpu_s                      CPU time of the bench's ngspice runs
=========================  ====================================================

4. Results
----------

The window bench was run with signoff sim window at each corner in the
working tree at commit cb9caf0, on the schematic netlists. The table gives
its figures. CPU times are those of the bench's ngspice runs, on a machine
shared by other runs.

=========================  ===========  ===========  ===========
Figure                     tt           ss           ff
=========================  ===========  ===========  ===========
Preset band, legs, pump    4, 18, 2     7, 18, 3     4, 8, 1
Ring at vmid (GHz)         3.164        3.168        3.145
fine_gain_mhz_per_v        199.9        148.7        302.7
leg_step_mhz               23.80        16.51        35.16
leg_shift_mv               119.1        111.1        116.1
Nominal window (mV)        312.4        296.3        327.1
nominal_steps              2.623        2.668        2.816
Worst seed                 1            11           8
Worst window (mV)          311.4        294.8        324.6
window_steps               2.615        2.654        2.795
cpu_s                      725          772          776
=========================  ===========  ===========  ===========

With the low-noise tail the window bench was run again at tt (signoff sim
window at tt, working tree of commit 3e68966, schematic netlists). At the same
codes the ring runs at 3.1636 GHz at vmid, with a fine gain of 198.0 MHz/V, a
leg step of 22.61 MHz and a leg shift of 114.2 mV. The nominal window holds
2.736 legs and the worst seed (1, 311.4 mV) 2.727 legs (window_steps), in 602
s of CPU. The ss and ff columns were not run again.

Every trip offset over the 20 seeds lies within 4.2 mV of its tap, and
the nominal comparators' own offsets are under 2.2 mV, so the window is set
by the ladder and the leg shift, and the comparators take at most 0.06 legs
from it. The row's 1.5 legs is met with a margin of more than one leg at
every corner.

The ramp bench was run with signoff sim ramp at each corner in the working
tree of commit d538946, with the tail of the Ring oscillator datasheet
(Section 1.1), its 1 MΩ and 1.5 pF ramp filter and the start codes of that
commit, on the schematic netlists. The table gives its figures.

=========================  ===========  ===========  ===========
Figure                     tt           ss           ff
=========================  ===========  ===========  ===========
Preset band, legs, pump    4, 18, 2     7, 18, 4     4, 7, 1
ramp_phase_ui              0.0308       0.0216       0.0465
ramp_two_steps_ui          0.0309       0.0223       0.0465
unramped_phase_ui          0.400        0.225        0.542
ramp_rise_us               3.78         2.91         2.14
leg_step_mhz               22.61        14.20        35.77
fine_gain_mhz_per_v        198.0        149.5        308.1
kick_mhz                   339          417          373
integral_pump_ua           40.98        48.79        35.76
natural_mhz                3.21         2.78         4.18
damping                    1.05         1.49         0.89
cpu_s                      285          346          231
=========================  ===========  ===========  ===========

The tt run was made at commit bada1e3, whose bench, tail and tt codes are
those of d538946. At tt the largest phase error, 0.031 UI, comes 273 ns
into the ramp, and a leg switched at once would move the output phase by
0.40 UI. The worst corner is ff, with 0.047 UI at 174 ns, against 0.055 UI
with the 12 MΩ filter of Section 4.1, since the 10 to 90% time there is now
2.14 µs. A second leg one default hold-off (6000 ns) after the first adds
almost nothing, because the first has nearly settled by then. At ff the
two errors are equal, and at ss the second leg's error of 0.022 UI comes
442 ns after it starts.

At ss the 10 to 90% time of 2.91 µs is shorter than the filter alone gives
(about 4.8 µs), because leakage into the ramp node at 125 °C leaves the
ramped current 0.8 µA above its value with ramp low, against which the
bench scales the leg (design failure note "Ramp node offset at ss and
125 °C"). At ss the pump code is 4, from the new start codes, which
raises the kick to 417 MHz and the damping to 1.49.

4.1 Ramp resistor
~~~~~~~~~~~~~~~~~

With a 10 MΩ ramp resistor the same bench gave 0.0450, 0.0335 and
0.0643 UI at tt, ss and ff, with 10% to 90% times of 2.55, 3.71 and
1.59 µs (working tree at commit cb9caf0, schematic netlists), so ff was
over the limit (design failure note "Leg ramp too fast at ff"). The loop's
higher K_I at ff did not make up for the shorter filter and the larger leg
step.

A steady frequency ramp leaves an error of its rate times N/K_I, so the
figure follows the ramp's steepest rate, the leg step over the time
constant. To choose the resistor, the tail current of the 10 MΩ run at ff
was stretched in time and passed again through the bench's own loop
response (ramp_response, outside signoff, recorded with commit dff0a0a). The
table gives the error against the time constant at ff.

=====================  ================  ================
Time constant scale    τ at ff (µs)      Error (UI)
=====================  ================  ================
1.0                    0.640             0.0643
1.1                    0.704             0.0592
1.2                    0.768             0.0548
1.3                    0.832             0.0510
1.5                    0.960             0.0449
=====================  ================  ================

The error falls slightly less than in inverse proportion, because its peak
comes about 160 ns into the ramp, when a faster ramp has already lost more
of its rate. A scale of 1.1 (11 MΩ) would leave 1.4% of margin at ff, less
than the few per cent that the linear current-to-frequency scale can be
off, so the resistor is 12 MΩ. Its predicted 0.0548 UI at ff was confirmed
by the bench with 0.0547 UI. The resistor was raised rather than Cramp,
because Cramp also loads the bypass, which sets the 1 ns settling of a leg
step while ramp is low, and a larger Cramp would add capacitor area. The
resistor is shorted by the bypass while ramp is low.

The change lengthens the ramp by the same factor, to 3.11 µs at tt and
4.54 µs at ss from 10% to 90%, further beyond the 1.4 µs default locked
hold-off. Above the filter's corner (134 kHz at tt with 12 MΩ, from the
model bench's ramp_tau_ns of 1190) the resistor's noise at the sink's gate
falls as 1/(R·C²), so the larger resistor lowers it over nearly all of the
jitter band. The model bench at tt (signoff sim model, same working tree,
schematic netlists) gave 6.709 ps of jitter with 10 MΩ and 6.577 ps with
12 MΩ, the tail's share falling from 4.419 to 4.242 ps.

4.2 Ramp filter of the low-noise tail
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The 12 MΩ resistor of Section 4.1 was the largest noise source of the tail
near the loop's natural frequency (Random jitter, Section 4). The tail of
the Ring oscillator datasheet (Section 1.1) uses 1 MΩ and 1.5 pF. With
1 pF its time constant at ff (0.64 µs) would have matched the 10 MΩ filter
that gave 0.064 UI there, so the capacitor was sized for a 10 to 90% time at
ff above the 1.92 µs of the 12 MΩ filter. The sink that takes the leg sum
out of iprop now matches its diode, since one fin more made a ramped leg 4%
larger than a switched one. The booster that drives the capacitor while ramp
is low grew from eight to twelve copies of the sum mirror and diode, so a
leg step with ramp low still settles in about 1 ns (Ring oscillator,
Section 5.1).

The default hold-off once locked is 6000 ns, longer than the 10 to 90% time
at ss. The bench's two-leg case starts the second leg one hold-off after the
first, and its error is given in the table above as ramp_two_steps_ui.

5. Limitations
--------------

The window bench took 282 to 295 s of CPU a corner in the CI run of commit
efc04c7, within the 6 minutes planned for it. About three quarters of it is
the comparator deck, 44 comparators through six decisions at the 2 ps step
that the device models need (design failure note "Comparator decks stop
above a 2 ps step"), and the rest is the 17.5 ns oscillator run.

The fine gain is the slope over vmid ± 30 mV. It changes across the window
(the ring bench gives 187 MHz/V at tt from vlow to vhigh), so the shift of
a leg taken at vhigh or vlow can differ from the one used here by the same
share.

The ramp figure is the loop model's response to a ring frequency
trajectory measured on transistors, and not a closed loop on transistors
through the ramp. The current-to-frequency scale is linear, and the tail
runs with vtop held by a source rather than loaded by the ring.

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
the bench prints a note saying so. Where 3.2 GHz needs a vctrl outside the
fine window at those codes, or a level holds too few edges, the band and
legs are searched as in the quadrature bench (Quadrature error,
Section 2), with one level of 7.5 ns a trial measured from 4.5 ns. This
happens only at the corner crossings.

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
range fails the bench. Where the comparator deck loses its operating point,
as at ss and -40 °C, it runs once more with 10 GΩ on every node. Where an
oscillator deck loses it or stops with a time step too small, it runs once
more with the KLU solver.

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

The ramp bench was run with signoff sim ramp at each corner
(`signoff sim signoff/devon_quad.toml ramp --corner X`) at commit ebf8774,
with the tail of the Ring oscillator datasheet (Section 1.1), its 1 MΩ and
1.5 pF ramp filter, the booster's source switch, the ramp switches that open
the bypass before the booster is cut and the start codes of
bench/loop/presets.csv, on the schematic netlists. The table gives its
figures.

=========================  ===========  ===========  ===========
Figure                     tt           ss           ff
=========================  ===========  ===========  ===========
Preset band, legs, pump    4, 19, 2     7, 20, 4     4, 9, 1
ramp_phase_ui              0.02984      0.01641      0.04535
ramp_two_steps_ui          0.02990      0.01676      0.04535
unramped_phase_ui          0.390        0.223        0.538
ramp_rise_us               3.874        4.361        2.356
leg_step_mhz               21.79        12.16        34.18
fine_gain_mhz_per_v        196.4        149.7        298.6
kick_mhz                   333          342          354
integral_pump_ua           40.98        48.79        35.76
natural_mhz                3.19         2.78         4.11
damping                    1.04         1.23         0.86
cpu_s                      364          552          282
=========================  ===========  ===========  ===========

The bench starts its tail with ramp high and lowers ramp only after the leg
has settled, so it never sees the ramp rise, and the order of the ramp
switches does not reach its figures. At ss the cell of commit 21a12d9 gave
0.01674 UI (signoff sim ramp at ss on an export of that commit), 2% above
the table. The difference comes from the oscillator part, which runs with
ramp low, where the two cells differ only in the wire loads of the new
nets, and which read a fine gain of 146.4 against 149.7 MHz/V. That gain
is taken between two levels of 2 ns, 60 mV apart, and no further cause of
the 2% was looked for.

At tt the largest phase error, 0.030 UI, comes 270 ns into the ramp, and a
leg switched at once would move the output phase by 0.39 UI. The worst
corner is ff, with 0.045 UI at 171 ns, against 0.055 UI with the 12 MΩ
filter of Section 4.1, since the 10 to 90% time there is now 2.35 µs. A
second leg one default hold-off (6000 ns) after the first adds almost
nothing, because the first has nearly settled by then. At ff the two errors
are equal, and at ss the second leg's error of 0.017 UI comes 374 ns after
it starts.

At ss the 10 to 90% time is 4.36 µs, close to the 4.8 µs of the filter
alone. The ramped current there ends 0.13 µA above its value with ramp low,
against which the bench scales the leg. Before the booster's source switch
the off booster leaked enough at 125 °C to leave it 0.77 µA above, which
gave 2.87 µs and understated the leg (3.63 µA, where the second leg read
4.27 µA) (design failure note "Ramp node offset at ss and 125 °C"). At ss
the pump code is 4, which gives a kick of 340 MHz and a damping of 1.22.
The figures of commit 81943bc, without the switch, were 0.0301, 0.0200 and
0.0470 UI at tt, ss and ff, with 10 to 90% times of 3.80, 2.87 and 2.17 µs.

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

5. Temperature sweep
--------------------

5.1 Method
~~~~~~~~~~

The thermometer is there so that the loop follows slow drift without
leaving the fine range. The model bench shows this on the loop model
(Loop model, Section 5) after its other runs. Its ring model scales the
frequency by the fixed-code drift D(T), which the bench fits from the drift
deck at the corner's own process, supply and passives with only the
temperature moved (Loop model, Sections 2 and 3). No other block follows
the temperature.

The tracking takes at most one leg step per locked hold-off, 6000 ns at
reset. The fastest drift it can follow is therefore the temperature rate at
which the steepest part of D over −40 to 125 °C moves the ring by the
smallest leg step of the thermometer (at the nominal band and vmid) in one
hold-off. The sweep runs at a fifth of that rate. The loop locks from reset
at 400 MHz at the start temperature and settles as in the cold start run,
and the temperature then moves in steps of 10 ns. The Locked drops, leg
steps and vctrl range are counted from the start of the sweep to two
hold-offs after the temperature stops.

The bench runs one of the two parts below, chosen by MODEL_SWEEP.

=======  ==================================================================
Part     Sweep
=======  ==================================================================
ci       lock at the end of the range where D is steepest, into the range by
         the drift of three leg steps at 16 legs, and back
whole    lock at −40 °C, to 125 °C and back
=======  ==================================================================

CI runs the ci part, and the project row temperature_tracking holds its
sweep_locked_drops to zero at every corner. The whole part is run by make
model-sweep at CORNER, outside CI. MODEL_DRIFT replaces the drift deck with
frequencies given at three or more temperatures (°C and Hz, for example
-40:3.41e9,25:3.21e9,125:2.98e9), so that the loop can be swept with the
drift of another corner.

5.2 Results
~~~~~~~~~~~

The model bench was run once with each part at each corner, on the model
fitted to the schematic netlists (MODEL_SWEEP=ci and MODEL_SWEEP=whole,
signoff sim model, commit 6c138f6). The drift and the rate are the same in
both parts and are listed below.

=========================  ===========  ===========  ===========
Figure                     tt           ss           ff
=========================  ===========  ===========  ===========
Band of the drift deck     4            7            4
drift_cold_pct             −3.70        2.15         0
drift_hot_pct              −1.89        0            0.71
drift_span_pct             3.70         3.67         3.28
leg_share_min_pct          0.524        0.303        0.650
sweep_followable_c_per_us  0.969        0.659        1.300
sweep_rate_c_per_us        0.194        0.132        0.260
=========================  ===========  ===========  ===========

At every corner the frequency at fixed codes is highest at 25 °C of the
three temperatures run, so the drift changes sign inside the range. The
steepest drift lies at −40 °C at tt and ff and at 125 °C at ss. The
smallest leg step is the top one (30 to 31 legs), where the tail's legs
give the least current.

The sweeps gave the figures below.

=========================  ===========  ===========  ===========
Figure                     tt           ss           ff
=========================  ===========  ===========  ===========
ci part (°C)               −40 to       125 to       −40 to
                           −15.7        106.5        −9.0
sweep_us                   262.5        292.0        250.8
sweep_locked_drops         0            0            0
sweep_leg_steps            3            2            3
Legs on                    14 to 16     19 to 20     8 to 10
vctrl (V)                  0.174 to     0.167 to     0.182 to
                           0.489        0.461        0.513
sweep_vctrl_excursion_mv   159          148          167
sweep_cpu_s                66           73           62
whole part (°C)            −40 to 125   −40 to 125   −40 to 125
                           and back     and back     and back
sweep_us                   1714         2514         1282
sweep_locked_drops         0            0            0
sweep_leg_steps            9            16           7
Legs on                    12 to 16     14 to 20     7 to 10
vctrl (V)                  0.174 to     0.167 to     0.182 to
                           0.489        0.461        0.513
sweep_vctrl_excursion_mv   159          148          167
sweep_cpu_s                384          556          285
=========================  ===========  ===========  ===========

The loop holds Locked through both parts at every corner, with no broken
assertion. The thermometer moves by at most six legs, and vctrl stays
within 1.5 mV of the window between vlow and vhigh, since each comparator
trip is followed by one leg that pulls it back. The plot below shows the
whole sweeps (model fitted to the schematic netlists, MODEL_SWEEP=whole
signoff sim model at commit 6c138f6).

.. image:: plots/temperature_sweep.png

With the ci part a corner of the model bench takes 282 to 332 s of CPU, of
which the drift deck takes 25 to 55 s and the sweep 62 to 73 s, against 176
to 203 s in the CI run of commit efc04c7.

5.3 Drift at the crossings
~~~~~~~~~~~~~~~~~~~~~~~~~~

The drift deck of the ring bench (bench/ring_drift.sp) was run again at the
five crossings where it had missed the plan's 8% end to end, with the tail
of the filtered reference (tools/crossings.py --bench ring_drift, one
crossing a run, commit d571a59, schematic netlists). It runs the crossing's
process, supply and passives at −40, 25 and 125 °C at the bands nearest
3.2 and 4.0 GHz at 25 °C, with 16 legs and vctrl at vmid. The table gives
the new figures and, in parentheses, those of the earlier tail (Corner
crossings, Section 3).

=================  ===============  ===============  =================  ========
Crossing           drift_3g2_pct    drift_4g0_pct    3.2 GHz band at    CPU (s)
                                                     −40 and 125 °C
                                                     (GHz)
=================  ===============  ===============  =================  ========
ss_rc_low          13.37 (13.95)    17.84 (18.33)    3.412, 2.984       141
ss_cold_low        7.16 (7.78)      11.79 (12.31)    3.232, 3.005       102
ff_rc_high         9.29 (10.46)     5.34 (5.43)      3.037, 3.341       115
ss_cold_high       6.41 (6.79)      9.40 (9.82)      3.340, 3.129       101
tt_rc_low          3.94 (4.30)      8.86 (9.22)      2.979, 2.863       113
=================  ===============  ===============  =================  ========

The new tail lowers every figure by 0.1 to 1.2 points, and the same six
figures still miss 8%. The worst is ss_rc_low, whose ring at fixed codes
falls from 3.412 GHz at −40 °C to 2.984 GHz at 125 °C, so a part locked at
one end needs 14.4% of tuning towards the other.

The whole sweep was run once at ss with that drift in place of the ss
drift (MODEL_DRIFT=-40:3.41244e9,25:3.20653e9,125:2.98383e9
MODEL_SWEEP=whole signoff sim model --corner ss, commit 6c138f6, model
fitted to the schematic netlists). The sweep ran at 0.0975 °C/µs for
3395 µs, in 907 s of CPU. The loop locked at −40 °C at band 5 with 15
legs and reached 31 legs at 40.6 °C. vctrl then rose to 0.634 V, Locked
fell at about 53 °C and returned at 52.8 °C on the way back, after which
the thermometer came down to 15 legs again. The sweep gives one Locked drop
(sweep_locked_drops 1, 32 leg steps, vctrl from 0.167 to 0.662 V), so the
row temperature_tracking would miss with this drift (design failure note
"Thermometer reach at ss against the drift of the slow crossing"). From 16
legs at vmid to 31 legs at vhigh the ring gains 6.65% at ss, 10.7% at tt
and 13.1% at ff, while this drift needs 14.4%. At ss the reach is short even
of the plan's 8%.

6. Limitations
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

The temperature sweep runs on the loop model, in which only the ring follows
the temperature, and its drift is one factor for every code, measured at
the preset band with 16 legs (Loop model, Section 7). The comparators,
pumps, leakage and leg ramp keep their values at the corner's temperature.
The drift deck runs three temperatures, so the drift between them is a
quadratic through three points.

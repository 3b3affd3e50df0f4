.. ----------------------------------------------------------------------------
.. loop.rst: closed-loop design and transistor runs
.. ----------------------------------------------------------------------------

Closed loop
===========

1. Design
---------

The reference drives the PFD (pfd) and clocks both window comparators and the
controller. The PFD's up and dn pulses steer two pumps at once: the integral
pump (cp_int) charges the 2.5 pF loop capacitor C_I, whose voltage vctrl sets the
ring's fine current, and the proportional pump (cp_prop) draws current out of
the ring tail's iprop node for the length of each pulse, which shifts the ring
frequency by Δf_kick for that time. The proportional path replaces the series
resistor of a classic loop filter. The divider (div2_tspc in vco, then two
div2_static in pll_core) returns the ring frequency divided by 8.

The PFD and pumps deliver I·θe/2π on average, and the ring turns a frequency
step into phase at 2π·Δf, so the 2π cancels and the open-loop gain is

    G(s) = (1/N) · (K_P/s + K_I/s²),   K_P = Δf_kick,   K_I = K_VV · I_I / C_I

with N = 8 and all frequencies in hertz. The natural frequency is
ω_n = √(K_I/N) and the damping ζ = K_P / (2·√(N·K_I)).

Two comparators sample vctrl against vhigh (0.70 vdd) and vlow (0.25 vdd) at
each rising reference edge. The controller steps the thermometer by one leg on
a decision and then waits a hold-off of 128 reference cycles before the first
lock. A step above vhigh adds a leg, which raises the ring frequency by one
leg step, and the loop then pulls vctrl back down into the window.

2. Loop budget at tt
--------------------

The gains below are those of the ring bench at tt (signoff sim ring, on the
schematic netlists) and the pump benches at tt, with pump code 2. The bandwidth and peaking follow from them through
the linear loop of bench/model/loop.py.

=========================  ==============  ===========================
Quantity                   Value           Source
=========================  ==============  ===========================
K_VV                       187 MHz/V       ring bench, tt
Leg step                   25.1 MHz        ring bench, tt
Δf_kick at 50 µA           328 MHz         ring bench, tt
I_I, I_P (code 2)          41.0, 50.9 µA   pump benches, tt
C_I                        2.5 pF          ideal, spread by cfac
ζ                          1.05            K_P / (2·√(N·K_I))
-3 dB bandwidth            8.0 MHz         linear loop
Peaking                    1.2 dB          linear loop
=========================  ==============  ===========================

C_I is 2.5 pF rather than the 2 pF of the first loop, because at ff the
calibrated K_P stays near 300 MHz while cfac 0.8 and the high fine gain
raise K_I, and the model bench gave 2.20 dB of peaking there with 2 pF. The
bandwidth, peaking and their spread over corners and references are the
model bench's figures (Loop model, Section 6).

3. Loop bench
-------------

The loop bench is a command bench (python3 bench/model/run.py loop) with
every block in its cells. At its corner it runs three parts in turn:

1. the model bench's block simulations and fit, which give the loop model
   its parameters at that corner,
2. the whole loop on transistors (bench/loop.sp with bench/loop/harness.sp),
   whose figures bench/loop/post.py takes from the waveforms,
3. the loop model from the transistor run's start, and the comparison of
   the two settling transients (Section 4).

The transistor deck is assembled in the run folder from the corner's header
and netlists and the body of bench/loop.sp, with the project's paths written
in. The co-simulated controller is compiled there as well, with the bring-up
presets of the Makefile (BAND_PRESET, THERM_PRESET, PUMP_PRESET), which are
the only place these codes are set for both runs. The run's .spiceinit sets
xtrtol to 7 itself, since a command bench does not get the configuration's
init lines. The bench fails when ngspice aborts, reports "Timestep too
small" or writes no waveforms.

The transistor deck has every analog block on transistors and the
controller (rtl/) in co-simulation through d_cosim and Icarus. The reference is a 400 MHz ideal edge through two real
inverters. The controller starts from preset codes (band 4, thermometer 18,
pump code 2), vctrl starts 15 mV above vhigh, and the bias cell starts from
its running node voltages (Section 6). The first decision adds a leg, so the
run shows the comparators, the tracking logic and the loop acting together,
and it ends 300 ns after the start. The controller's out_en opens the
converters' output gate at the first Locked, and the spur and power are taken
on the delivered outputs, with clki and clkq switching into their loads.

The bench prints the figures below. The first five come from the transistor
run, the rest from the comparison of Section 4.

=========================  =============================================
Figure                     Definition
=========================  =============================================
lock_error_ps              largest feedback-to-reference edge offset over
                           the last ten reference cycles
spur_dbc                   reference spur of clki, from its edge times
                           over the last twelve reference cycles
power_mw                   mean power from vdd over the last ten cycles,
                           with clki and clkq switching
therm_steps                thermometer steps taken by the controller in
                           the run
first_error_ps             offset of the first feedback edge after release
settling_transistor_ns     band settling time of the transistor run
settling_model_ns          band settling time of the model run
decay_transistor_ns        decay time of the transistor run
decay_model_ns             decay time of the model run
settling_mismatch_pct      larger of the two mismatches (Section 4)
model_first_error_ps       the model's own first error, before alignment
model_therm_steps          thermometer steps in the model run
model_assertion_failures   failed rules of the loop model in its run
blocks_cpu_s               CPU time of the block simulations
transistor_cpu_s           CPU time of the transistor run and its figures
start_cpu_s                CPU time of the two model runs
=========================  =============================================

The table below gives the transistor run's figures at each corner, from the
CI run of commit b6e218b (.ci/run on a clean clone, signoff run), in which
the bench was still a plain deck with the same body, on the schematic
netlists. CPU times are those of the ngspice process, read while it ran.
first_error_ps was taken again from that run's waveforms after the post
script was corrected to skip a feedback edge that the divider's reset leaves
at time zero; the run itself printed -212.5 and -210.4 from that edge.

==================  ============  ================  ================
Figure              tt            ss                ff
==================  ============  ================  ================
lock_error_ps       3.44          1387 (no lock)    not measured
spur_dbc            -64.4         -25.2 (no lock)   not measured
power_mw            0.831         0.686             not measured
therm_steps         1             1                 not measured
first_error_ps      27.6          109.7             not measured
CPU time            about 43 min  about 38 min      stopped at 1.5 ns
==================  ============  ================  ================

At tt the first decision adds leg 19 at 5.24 ns, the phase error peaks near
-65 ps at 70 ns and settles within 20 ps by about 195 ns, and Locked rises
at 83 ns (doc/plots/lock_transient.png). At ss the typical corner's band
and thermometer presets leave the ring outside the fine range, so the loop
does not lock in the run. At ff ngspice stops with "timestep too small" about
1.5 ns into the ring's start. Both are open. Every corner's run takes more
than the 30 minutes of CPU that the specification allows for one corner, so
the two-run form is the next step.

4. Settling against the model
-----------------------------

4.1 Start of the model run
~~~~~~~~~~~~~~~~~~~~~~~~~~

The loop model (the block models around the real pll_ctrl, fitted at the
corner) is run by bench/model/start_tb.sv from the start of the transistor
run. It takes the same bring-up codes from the Makefile, starts vctrl at the
value of the harness's .ic (0.70 vdd + 15 mV), and puts its first reference
edge where the transistor run's reference first crosses vdd/2. Its reset is
released at 60 ps, and the bring-up register is written from reset to the
first reference edge, as the co-simulation wrapper does, so the controller
takes the codes and releases the PFD and divider on the same edges. The
bias model is held ready from time zero, because the transistor run starts
with the bias running. The model run ends at the transistor run's end.

The ring model does not reproduce the transistor ring's first cycles, so
the model is run twice. The first run gives the model's own first phase
error (model_first_error_ps). The second run moves the divider's first edge
by the difference, through the ring model's release_delay input, so that
both loops start from the same phase error, and the bench fails when the
two first errors then differ by more than 2 ps.

4.2 Settling measures
~~~~~~~~~~~~~~~~~~~~~

The phase error is taken at each rising reference edge, from the one
nearest the first feedback edge on, as the nearest rising feedback edge
minus the reference edge, both at vdd/2. A late feedback edge gives a
positive error. Times are counted from the first reference edge, and edges
less than half a reference period before the end of the run are left out.
Two settling measures are taken from this record:

- The band settling time is the time at which the magnitude of the error
  last leaves 20 ps, interpolated linearly between the last sample outside
  and the next one. It is zero for a record that never leaves the band.
  The measure fails unless the record ends with at least ten cycles inside.
- The decay time runs from the peak of the deviation from the final error
  (the median of the last ten cycles) to the time at which the deviation
  last leaves 1/e of that peak, interpolated in the same way. An exponential
  decay gives its own time constant, and a steady offset in lock does not
  count. It fails unless ten cycles follow that time.

For each measure the mismatch is the magnitude of the difference between
the model's time and the transistors' time, in percent of the transistors'
time, and
settling_mismatch_pct is the larger of the two. The band time follows
the size of the excursion, the decay time its shape, so a model must match
both. A transistor run that never leaves the band gives nothing to compare
and fails the bench.

4.3 Results and CPU time
~~~~~~~~~~~~~~~~~~~~~~~~

The loop bench was run whole at tt with signoff sim loop --corner tt on a
clean clone of commit 33a4094 (schematic netlists, C_I 2.5 pF, the output
gate opened by out_en at the first Locked). The table gives its figures.

=========================  ============  ==========
Figure                     Transistors   Model
=========================  ============  ==========
lock_error_ps              11.8
spur_dbc (clki)            -53.1
power_mw                   0.856
therm_steps                1             1
first_error_ps             26.9
Band settling time         232.1 ns      257.2 ns
Decay time                 95.7 ns       103.8 ns
settling_mismatch_pct      10.8
CPU time                   2284 s        0.5 s
=========================  ============  ==========

The block fit took 247 s of CPU in the same run. At ss the loop does not
lock from the typical corner's presets and at ff the transistor run stops
in ngspice, so the bench exits non-zero at both and gives no figure there.
The earlier comparison below was made before C_I was raised to 2.5 pF.

The comparison has been run at tt only, outside signoff, on the waveforms
of a whole transistor run of this deck (signoff sim loop in its deck form,
in a working copy at commit 9ecd62f with the output gate held closed, on the
schematic netlists) and a model fitted by the loop bench's own block
simulations at tt (outside signoff, with a 25 ns transistor run). That fit
gives a negative restart time (-0.37 ns), which the ring model takes as a
start at once (design failure note "Model ring never started in the loop
bench's start run"). The table gives the figures of that comparison.

=========================  ============  ==========
Figure                     Transistors   Model
=========================  ============  ==========
First phase error          27.5 ps       10.2 ps
Thermometer steps          1             1
Peak phase error           -64 ps        -128 ps
Time of the peak           65 ns         50 ns
Band settling time         194.6 ns      204.6 ns
Decay time                 114.2 ns      91.6 ns
=========================  ============  ==========

The band times differ by 5.2% and the decay times by 19.8%, so
settling_mismatch_pct is 19.8, just inside the 20% of the specification.
Without the alignment the model settles from its own first error and the
figure is 19.1. A restart time of 0.67 ns from an earlier fit moves the
model's own first error to 72.0 ps and leaves the aligned figures
unchanged, so the comparison does not depend on the ring model's start. The model's excursion after the leg step is twice that of
the transistors, while the transistor error stays near -60 ps from 50 to
110 ns before it decays, which the model does not show. The model's gains
at the leg step are therefore the first thing to check before the other
corners are compared.

The table below gives the CPU time of each part at tt. The block
simulations and the transistor run are single ngspice processes, so their
elapsed times are given.

==============================  =============  ====================================
Part                            CPU time       Run
==============================  =============  ====================================
Block simulations and fit       about 4.7 min  loop bench at tt, outside signoff
Transistor run, 300 ns          about 41 min   signoff sim loop, deck form
Transistor run, 25 ns           about 3.6 min  loop bench at tt, tstop of 25 ns
Two model runs from the start   0.6 s          loop bench at tt, outside signoff
==============================  =============  ====================================

The bench therefore takes about 46 minutes at tt, almost all of it in the
transistor run. A run of the whole bench under signoff has not been made.

5. Behavioural views
--------------------

The loop was closed first on behavioural views of every block
(bench/loop/views), with the same harness and the controller in
co-simulation (make loop-behavioural). The views are never part of the
transistor deck. At tt with the gains above they settle to within 20 ps of
lock about 145 ns after the leg step and give a lock error of 1.2 ps over the
last ten cycles (behavioural run, make loop-behavioural). The transistor loop
settles more slowly than the views, mainly because its proportional and
integral paths see the ring's real, band-dependent gain and the comparators'
small load on vctrl.

6. Start of the run
-------------------

The bias cell takes 150 ns to start at tt and 300 ns at ss (bias bench), which
would only lengthen the closed-loop run. The run therefore starts with the
bias enabled and its nodes at the running voltages of a bias-only run at the
same corner, set by .ic in bench/loop.sp. The ring, converters, dividers,
PFD, pumps and comparators start from 0 V and are released by the controller
at the first reference edge. Because the run uses uic, the supplies are
given their own .ic, so that capacitors to vdd start with the right voltage.

Three simulator settings are needed. The comparators' plate nodes need
cshunt = 1e-17 F, without which the time step collapses at a decision. The
XSPICE parts cut the truncation tolerance to 1 unless xtrtol is set, so the
configuration sets it to 7. The behavioural views drive the reference
through a resistor, because transistor inverters next to the XSPICE views
collapsed the time step at the reference edges.

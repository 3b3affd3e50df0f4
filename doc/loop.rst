.. ----------------------------------------------------------------------------
.. loop.rst: closed-loop design and transistor runs
.. ----------------------------------------------------------------------------

Closed loop
===========

1. Design
---------

The reference drives the PFD (pfd) and clocks both window comparators and the
controller. The PFD's up and dn pulses steer two pumps at once. The integral
pump (cp_int) charges the 2.5 pF loop capacitor C_I, whose voltage vctrl sets
the ring's fine current, and the proportional pump (cp_prop) draws current out
of the ring tail's iprop node for the length of each pulse, which shifts the
ring frequency by Δf_kick for that time. The proportional path replaces the
series resistor of a classic loop filter. The divider (div2_tspc in vco, then
two div2_static in pll_core) returns the ring frequency divided by 8.

The PFD and pumps deliver I·θe/2π on average, and the ring turns a frequency
step into phase at 2π·Δf, so the 2π cancels and the open-loop gain is

    G(s) = (1/N) · (K_P/s + K_I/s²),   K_P = Δf_kick,   K_I = K_VV · I_I / C_I

with N = 8 and all frequencies in hertz. The natural frequency is
ω_n = √(K_I/N) and the damping ζ = K_P / (2·√(N·K_I)).

Two comparators sample vctrl against vhigh (0.70 vdd) and vlow (0.25 vdd) at
each rising reference edge. The controller steps the thermometer by one leg on
a decision and then waits a hold-off before the next. A step above vhigh adds
a leg, which raises the ring frequency by one leg step, and the loop then
pulls vctrl back down into the window.

2. Loop budget at tt
--------------------

The gains below come from the ring bench and the pump benches at tt with
pump code 2 (signoff sim, schematic netlists, on the ring tail before its
rebuild for noise, as recorded at commit 71164e1), and the bandwidth and
peaking from the linear loop of bench/model/loop.py. The present tail's ring
gains are given in Ring oscillator, Section 5.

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

C_I is 2.5 pF because at ff cfac 0.8 and the high fine gain raise K_I while
the calibrated K_P stays near 300 MHz, and with 2 pF the model bench gave
2.20 dB of peaking there. The bandwidth, peaking and their spread over
corners and references are the model bench's figures (Loop model,
Section 6).

3. Loop bench
-------------

The loop bench is a command bench (python3 bench/model/run.py loop). In CI
it runs the specification's two-run form (Section 7), and with LOOP_RUN set
to whole (make loop-whole CORNER=...) it runs the whole transistor loop
(Section 8). Both forms begin with the model bench's block simulations and
fit at the corner, which give the loop model and the fitted views their
parameters.

The transistor deck is assembled in the run folder from the corner's header
and netlists, bench/loop.sp and bench/loop/harness.sp. It has every analog
block on transistors and the controller (rtl/) in co-simulation through
d_cosim and Icarus, compiled with the codes of the run. The reference is a
400 MHz ideal edge through two real inverters. The controller's out_en opens
the converters' output gate, and spur and power are taken on the delivered
outputs with clki and clkq switching into their loads. The run's .spiceinit
sets xtrtol to 7 itself, since a command bench does not get the
configuration's init lines. The bench fails when ngspice aborts, reports
"Timestep too small" or writes no waveforms.

A run from the start codes begins with vctrl 15 mV above vhigh, so the first
decision adds a leg and the comparators, the tracking logic and the loop act
together. Such a run ends 600 ns after the start, since vctrl must move
from above vhigh to its place in the window (Section 4).

4. Start codes
--------------

Each corner's run starts from the codes that the controller's own band search
and gain calibration reach there for 3.2 GHz from a 400 MHz reference, with
the thermometer one leg short of its place in lock. The codes are set once, in
bench/loop/presets.csv, which the loop bench, the quadrature bench and the
controller build (make rtl, from the tt row) read. The table below is that
file.

.. csv-table::
   :file: ../bench/loop/presets.csv
   :header-rows: 1

The codes follow three rules.

- The band search counts the feedback with 16 legs and vctrl parked at vmid
  (0.475 vdd). Its binary search and the final count of 256 cycles at the
  band found and the next one up leave the band whose frequency there is
  nearest 3.2 GHz.
- The gain calibration counts 256 reference cycles at 8 and at 24 legs. At
  400 MHz the difference is 80 counts per GHz, and the gain table with its
  nominal leg step of 24.6 MHz gives code 1 for 35 to 42 counts, code 2 for
  29 to 34, code 3 for 24 to 28 and code 4 for 20 to 23.
- vctrl starts 15 mV above vhigh, so the first decision adds a leg. The start
  thermometer is chosen so that, after that one step, the transistor ring
  runs at 3.2 GHz with vctrl at least a quarter of the window from either
  threshold, and no second step is due.

The thermometer codes were taken with the open-loop form of the loop bench
(LOOP_RUN=open with OPEN_LEGS, bench/model/open_loop.py), which finds by a
secant the vctrl at which the whole transistor deck, held in the Locked state
with vctrl driven, runs at 3.2 GHz at given codes. The table gives those runs
(signoff sim loop at commit 307d791, schematic netlists) for the legs after
the step.

======  ======  ==============  =================  ==========================
Corner  Legs    vctrl (V)       Window (V)         Margin to nearer threshold
======  ======  ==============  =================  ==========================
tt      19      0.4693          0.175 to 0.490     6.6%
tt      20      0.3595          0.175 to 0.490     41.4%
ss      20      0.3775          0.166 to 0.4655    29.4%
ss      21      0.2799          0.166 to 0.4655    38.0%
ff      9       0.4546          0.184 to 0.5145    18.1%
ff      10      0.343           0.184 to 0.5145    48%
======  ======  ==============  =================  ==========================

The start thermometer is therefore 19 legs at tt, 20 at ss and 9 at ff, one
short of the code in the rows with the larger margin. The ff row at 10 legs
comes from one run at vctrl 0.35 V (0.067% fast) and the secant's slope. In
lock the loop settles some millivolts from these values (Section 7.4), and the
ten-cycle run prints the margin at its own vctrl (cycles_window_margin_pct).
Moving vctrl from above vhigh to the middle of the window takes the loop
several hundred nanoseconds, so the settling run and the whole run last
600 ns. The design failure note "Loop at ss did not lock from the typical
corner's codes" gives the run that showed why every corner needs codes of its
own.

5. Start state
--------------

Every deck of the loop bench starts with uic from the operating point of the
same deck, solved in the same bench run at its corner and codes. The bias
cell takes 150 ns to start at tt and 300 ns at ss, and several nodes sit
behind time constants longer than a run (design failure notes "Bias start-up
too slow for the closed-loop run" and "Loop on the filtered-reference tail
ran away from a reference filter at 0 V").

Before each transient the bench solves an operating point of the deck with
every XSPICE part replaced by a source at the controller's start level. From
the start codes the controller is in reset (osc_en, pump_en and out_en low,
pfd_rst and ref_en high, fast low), and vctrl is held at vhigh of the same
solution plus 15 mV. The acquire bench (Section 9) holds park high instead
and sets no source on vctrl, so the park switch holds it at vmid. Otherwise
park is held low, because the park switch would tie the
held vctrl to vmid and pull the thresholds ladder with it. A run started in
lock takes the levels and vctrl of Section 7.4. The solution gives an .ic for
the nodes in the table below, and the supplies get their own .ic, so that
capacitors to vdd start right under uic. The ring, converters, dividers and
PFD start from 0 V and are released by the controller.

=============================================  ==========================================
Nodes set from the operating point             Reason
=============================================  ==========================================
vctrl                                          C_I of 2.5 pF
pbias, nbias and every node of bias_cgm        bias filters and the bias cell's start
vhigh, vmid and vlow                           ladder capacitors (about 6 ns)
every node of cp_int and cp_prop               amplifier and replica nodes on 200 fF
xvco.xtail.nramp                               leg-ramp filter
xvco.xtail.pbf                                 reference filter of the tail (10.5 µs)
=============================================  ==========================================

At ff the operating point of the whole transistor deck does not converge,
because the disabled ring and dividers leave nodes on leakage alone and
Newton diverges in the kit's models. The bench then solves it with rshunt
(1 GΩ from every node to ground), which converges but holds pbf about
0.8 mV below pbias through the filter resistor. Each later run ties every
node through 1 GΩ to its voltage in the run before, so the shunts carry
almost no current at the answer and their error falls about a thousandfold a
run on a node that the circuit holds. The bench stops when the held nodes
move by less than 1 µV. After four such runs, or at a pinned run that finds
no solution, it takes the last solved one where vctrl, pbias, nbias, the
ladder and pbf moved by less than 1 µV, and fails otherwise. A shunted or
pinned run that the sparse solver cannot solve is run again with KLU, which
the second secant deck of the open loop at ff needed once the ring tail had
its present ramp chain (signoff sim loop at ff at commit 1def637 stopped
there, and the same deck with KLU converged).

The bench fails when the reference filter node at the start is more than
0.1 mV from pbias, once every run has printed its figures. On a tail without
that node the check is not made. The node list and the check are in
bench/model/start_state.py, and each run folder keeps the operating point
deck (start_op.sp), its solution and the start values that the run took
(start_state.json).

6. Time step and simulator settings
-----------------------------------

Every run of the loop bench, the whole form included, takes a maximum step of
3 ps at ff, 5 ps at tt and 6 ps, the harness's step, at ss and any other
corner. The converter's gate bench d2c_gate_tb runs ff at 3 ps as well. These
steps are simulator settings, not figures of the design. At ff the kit's
BSIM-CMG has no voltage limiting, so the first Newton solve over a converter
or divider edge that ends inside one step of 5 ps or more can end in NaN, and
ngspice starts every retry from that iterate. No mend in the circuit or in the
reference's source impedance removes this. At tt the views deck started from
its operating point stops at 1.8 ns with 6 ps, and at ss a step longer than
6 ps stops the settling run at the PFD's release. The design failure notes
"Closed loop at ff stops within its first edges", "Views deck at tt stopped
at 1.8 ns once started from its operating point" and "Settling run stopped at
the PFD's release with a longer step" give the runs, and "Closed loop
stopped when the output gate opened" gives the converter's gate bench. At ff a
step of 4 ps carries d2c_gate_tb and the deck's first 3 ns, and 5 ps stops.

Three further settings are needed. The comparators' plate nodes need
cshunt = 1e-17 F, without which the time step collapses at a decision. The
XSPICE parts cut the truncation tolerance to 1 unless xtrtol is set, so the
configuration sets it to 7. The behavioural views drive the reference through
a resistor, because transistor inverters next to the XSPICE views collapsed
the time step at the reference edges.

7. Two-run form
---------------

The whole transistor run takes more than the 30 minutes of CPU a corner that
the specification allows (design failure note "Whole transistor loop took
longer than 30 minutes of CPU a corner"), so the loop bench runs the
specification's two-run form in CI. After the block fit it makes a settling
run with the oscillator and dividers as fitted views and every other block on
transistors (PFD, both pumps, comparators, thresholds, bias, C_I and park
switch), ten reference cycles of the whole transistor deck started in Locked,
and a reference phase step of the locked loop on transistors and in the
model. Every run has the harness and the co-simulated controller of the
whole run.

7.1 Settling run
~~~~~~~~~~~~~~~~

The settling run starts as the whole run does, from the corner's start codes
with vctrl 15 mV above vhigh, and lasts 600 ns. The fitted views fire their
first feedback edge earlier than the transistors, so two start runs of
4.5 ns (start_transistors on the whole deck, start_views on the settling
deck) measure both first phase errors, and the settling run moves its first
rising reference edge by the difference (design failure note "Fitted views
fire the first feedback edge early"). The later edges keep their times, so
the settling run starts with the transistors' first error. It gives
lock_error_ps, the largest feedback-to-reference edge offset over the last
ten reference cycles, and therm_steps.

The loop model (the block models around the real pll_ctrl, fitted at the
corner) is then run by bench/model/start_tb.sv from the settling run's start,
with the same codes and vctrl, its first reference edge where the run's
reference first crosses vdd/2 and the bias model ready from time zero. The
ring model does not reproduce the transistor ring's first cycles, so the
model is run twice, and the second run moves the divider's first edge by the
difference of the first errors through the ring model's release_delay input.
The bench fails when the two first errors then differ by more than 2 ps. The
two records are compared with the measures of Section 7.3.

The table below gives the settling run on the present tree, from signoff sim
signoff/devon_quad.toml loop --corner CORNER at commit fb12264 (tt) and
commit 4c821d8 (ss and ff), on the schematic netlists with the oscillator and
dividers as fitted views.

==================================  ========  ========  ========
Figure                              tt        ss        ff
==================================  ========  ========  ========
lock_error_ps                       5.23      6.65      6.93
settling run against the model (%)  9.1       100       1.39
==================================  ========  ========  ========

At ss the model from the same start never leaves the 20 ps band while the
run does, so the comparison gives 100% (design failure note "Loop model does
not settle beside the ss transistor run").

The plot doc/plots/lock_transient.png draws vctrl, the legs on and the edge
offset of each reference cycle of the settling run at tt in the CI run of
commit 402de99 (make plots with PLOT_FROM set to that run).

7.2 Fitted views
~~~~~~~~~~~~~~~~

The oscillator view (bench/loop/views/ring_fitted.sp) stands for the ring,
tail, converters and first divider, and the divider view
(bench/loop/views/divider_fitted.sp) for the chain from the I tap to fb. They
compute what the loop model computes (Loop model, Section 2), with parameters
that the bench writes from the block fit at its corner, and they appear in
the settling and start_views runs only, as the specification's two-run form
allows. The ring frequency is a log-log cubic of the ring_current deck, which
also gives the restart time. The band gain, leg and fine steps, the diode and
proportional gain (as functions of the iprop voltage) and the leg ramp's time
constant come from the tail deck, swept at the preset band with vtop fed as
the ring loads it. The proportional pump on transistors works into a diode
view that passes the tail diode's current at each iprop voltage, so the pump
sees the load of the real tail. The views drive no clock outputs, so spur and
power come from the transistor runs.

7.3 Settling measures
~~~~~~~~~~~~~~~~~~~~~

The phase error is taken at each rising reference edge, from the one nearest
the first feedback edge on, as the nearest rising feedback edge minus the
reference edge, both at vdd/2. A late feedback edge gives a positive error.
Times are counted from the first reference edge, and edges less than half a
reference period before the end of the run are left out. Two settling
measures are taken from this record:

- The band settling time is the time at which the magnitude of the error last
  leaves 20 ps, interpolated linearly between the last sample outside and the
  next one. It is zero for a record that never leaves the band. The measure
  fails unless the record ends with at least ten cycles inside.
- The decay time runs from the peak of the deviation from the final error
  (the median of the last ten cycles) to the time at which the deviation last
  leaves 1/e of that peak, interpolated in the same way. An exponential decay
  gives its own time constant, and a steady offset in lock does not count. It
  fails unless ten cycles follow that time.

For each measure the mismatch is the magnitude of the difference between the
model's time and the transistors' time, in percent of the transistors' time,
and the comparison's figure is the larger of the two. It is printed as
start_mismatch_pct for the start transient of the settling run and of the
whole run, and as settling_mismatch_pct, which model_agreement judges, for the
phase step of Section 7.5. The band time follows the
size of the excursion and the decay time its shape, so a model must match
both. A transistor record that never leaves the band gives nothing to compare
and fails the bench.

7.4 Ten cycles in lock
~~~~~~~~~~~~~~~~~~~~~~

The ten-cycle run is the whole transistor deck at the settling run's codes,
started in Locked. The co-simulation wrapper (built with START_LOCKED) starts
the controller with lock seen, park low, the pumps enabled and, from the
bring-up edge on, a full lock count and the hold-off after Locked running, so
ramp is high and the outputs are open as a locked loop holds them. The bench
holds ramp high with a source of its own and the controller's ramp drives a
spare node, because the bridges start every output at 0 V for their first
30 ps, which would close the bypass onto nramp (design failure note
"Ten-cycle run in Locked drifted at its start"). Every held node starts from
the operating point of the deck with the controller's outputs at the Locked
levels, the ring enabled and the PFD in reset (Section 5).

vctrl is found in three steps.

1. A secant on the open transistor ring (bench/model/open_loop.py): the same
   deck with the controller's outputs as sources at the Locked levels and
   vctrl driven, from the fitted ring's vctrl, until the ring's mean
   frequency from 4 to 14 ns is within 0.02% of 3.2 GHz.
2. Two short closed-loop runs at that vctrl, one with its first reference
   edge 70 ps early (prediction and probe), give cycle by cycle the error e
   and vctrl v. A fit of e[n+1] - e[n] = a - k e[n] + g (v[n] - v0), with g
   from the secant, and of v[n+1] - v[n] = c (e[n] - e0) gives the error e0
   at which the integral pump balances and the vctrl at which the ring holds
   still there.
3. The run starts at that vctrl with its first reference edge moved so that
   the first locked cycle starts at e0.

The run then takes spur_dbc, power_mw, count_errors and cycles_lock_error_ps
over ten locked reference cycles (Section 7.6). cycles_window_margin_pct gives
the distance of the run's vctrl from the nearer threshold, in percent of the
window.

The table gives the run at every corner in the CI run of commit efc04c7
(schematic netlists).

==================================  ==========  ==========  ==========
Figure                              tt          ss          ff
==================================  ==========  ==========  ==========
vctrl of the open-loop secant (V)   0.3591      0.2788      0.3430
secant's error (%)                  -0.006      0.00004     0.003
vctrl of the run (V)                0.3609      0.2822      0.3420
balance of the integral pump (ps)   -3.2        -6.3        -2.0
cycles_window_margin_pct            41.0        38.8        47.8
cycles_lock_error_ps                3.19        7.08        1.73
count_errors, sign_errors           0, 0        0, 0        0, 0
spur_dbc (clki)                     -43.5       -42.6       -43.4
power_mw                            0.961       0.902       0.966
CPU time of the run (s)             374         302         686
==================================  ==========  ==========  ==========

The spur of ten cycles is higher than that of the last cycles of the whole
run (Section 8), because 25 ns of record hold the few picoseconds by which
the error still moves as a slow component beside the reference tone.

7.5 Reference phase step
~~~~~~~~~~~~~~~~~~~~~~~~

After the ten locked cycles, every reference edge from the fourteenth on comes
100 ps early, five times the band, and the run goes on for 36 cycles. The loop
model (start_tb with locked set) starts in Locked at the same codes from the
fitted locked vctrl, runs 400 cycles to its own steady state and takes the
same step. The records from the step edge on are compared with the measures of
Section 7.3 for settling_mismatch_pct (model_agreement). The sign of the
correction is judged on the same step (Section 7.6).

The transistor loop holds a static phase error in lock (cycles_balance_ps,
-6.3 ps at ss), because each compare at zero skew leaves charge on vctrl
(0.30 fC at ss and pump code 4). The loop model carries that charge as Q_0, measured on pll_core with
vctrl held (loop model datasheet, Section 2), so it settles before the step
at a like error (step_model_before_ps). The table gives the comparison with
that model, each run signoff sim signoff/devon_quad.toml loop at commit
f289cc8 on the schematic netlists, before the tail reference of 37 fins
and the booster's source switch. The CI run of commit 402de99, with both,
gives settling_mismatch_pct 5.88, 4.75 and 9.22% at tt, ss and ff, with
band settling of 26.4, 26.0 and 24.0 ns on transistors and 27.5, 24.8 and
24.7 ns in the model.

==================================  ==========  ==========  ==========
Figure                              tt          ss          ff
==================================  ==========  ==========  ==========
Model error before, magnitude (ps)  2.71        6.20        2.19
Band settling, transistors (ns)     25.6        24.1        24.3
Band settling, model (ns)           27.3        25.0        25.0
Decay time, transistors (ns)        22.5        22.1        22.0
Decay time, model (ns)              24.1        21.8        23.6
settling_mismatch_pct               6.84        3.66        7.70
==================================  ==========  ==========  ==========

Before the model carried Q_0 it settled at zero error, and the CI run of
commit efc04c7 gave 13.5, 24.2 and 9.7% (design failure note "Loop model
settled without the detector's static phase error").

The plot doc/plots/model_vs_transistors.png draws the step at ss from the
CI run of commit 402de99 (make plot-model-step with STEP_FROM set to that
run's ss folder), transistors (the ten-cycle run on the schematic netlists)
against the loop model. It gives the error of each reference edge, the
change of vctrl a quarter period before it, and the proportional charge of
the cycle from there, on transistors the iprop integral of Section 7.6 over
the whole cycle and in the model the pull current's integral. The error and
vctrl follow the transistors within 3.6 ps and 0.65 mV, and the charge of
the first cycle after the step is 5.5 fC on transistors and 5.8 fC in the
model. The model ends 3.6 ps above the transistors at 87.5 ns (-13.8 against
-17.4 ps), and its vctrl falls back more slowly after the peak.

7.6 Count and sign
~~~~~~~~~~~~~~~~~~

The transistor runs in lock are judged on the edges below, all at vdd/2. The
bench prints the CPU time of each run beside these figures.

- Lock. The ten reference edges held in lock must end before the step, and
  the largest offset of their feedback edges is cycles_lock_error_ps. When it
  is over 20 ps the bench withholds count_errors, sign_errors, spur_dbc and
  power_mw, because they would not be those of a locked loop.
- Count. Each of those ten reference edges owns the feedback edges within
  half a period of it, and must own exactly one. Each feedback period among
  them must hold exactly eight rising edges of the ring's I tap. count_errors
  is the number of cycles and periods that break either rule.
- Sign. The reference step makes the feedback edge late. The correction is
  judged from the step edge for as long as the phase error keeps its sign (at
  least three cycles, at most ten). A late feedback edge must raise vctrl
  over the window and draw a net charge out of iprop. The charge of each
  cycle is the integral of v(iprop) from a quarter period before its
  reference edge to a quarter after, less the line between those two points,
  divided by the slope of the iprop voltage against the current drawn in the
  tail deck. sign_errors counts the two that move the wrong way. The bench
  fails when the error at the step edge is under 8 ps.

The spur is fitted on the clki edges of the ten locked cycles (25 ns, from
half a period after the first of them), which separates the reference spur
from components 40 MHz away. The power is the mean over the same window, with
clki and clkq switching.

8. Whole form
-------------

make loop-whole CORNER=... runs signoff sim signoff/devon_quad.toml loop with
LOOP_RUN set to whole. After the block fit it runs the whole transistor deck
from the corner's start codes at the corner's step (Section 6). The reference
steps 100 ps early at edge 240 (600.12 ns), and the run stops at 691.35 ns,
36.5 cycles later. Edge 240 is where the earlier 600 ns whole runs ended,
after every corner had entered the band (441 ns at ss), and the bench fails
when the controller is not in Locked at the step. Lock error and power are
taken over the last ten reference cycles before the step, the spur over the
last twelve, with clki and clkq switching, and count_errors over the same ten
cycles. sign_errors is taken on the pumps' first correction of the start
error, by the rules of Section 7.6.

The loop model runs from the same start, aligned at its first feedback edge
(Section 7.1), with the same step at edge 240, so both records carry their
own start transient into the step. settling_mismatch_pct compares the two
steps by the measures of Section 7.3. The start transients are compared as
start_mismatch_pct, and the step of the model started in Locked from its own
steady state (Section 7.5) as locked_step_mismatch_pct. Both are printed
only. At ss the transistors still carry -11.9 ps of the start transient at
the step, which decays in about 180 ns, so the comparison with the model in
steady state reads 35.5% (design failure note "Whole-form phase step at ss
compared with a model in steady state").

The table gives the whole form at every corner, on the schematic netlists.
The tt column is make loop-whole CORNER=tt at commit 1effe82, with the tail
reference of 37 fins. The ss and ff columns are signoff sim with
LOOP_RUN=whole at commits c544dbe (ss) and f364235 (ff), with the earlier
reference of 32 fins, and their model comparison was taken again on the same
runs at commit 2b066c8. The loop and step code of those commits is that of
the present tree. Every other row of the loop bench is met in these runs.

==============================  ==========  ==========  ==========
Figure                          tt          ss          ff
==============================  ==========  ==========  ==========
lock_error_ps                   2.87        12.64       1.14
spur_dbc (clki)                 -69.6       -49.1       -66.8
power_mw                        0.978       0.901       0.965
therm_steps                     1           1           1
count_errors                    0           0           0
sign_errors                     0           0           0
settling_mismatch_pct           5.76        13.87       9.61
locked_step_mismatch_pct        6.47        35.47       9.60
start_mismatch_pct              5.26        7.86        5.44
Transistor CPU time (s)         2945        1788        3185
==============================  ==========  ==========  ==========

9. Tracking from the band search's codes
----------------------------------------

The acquire bench (bench/model/acquire.py) takes the cold start at tt and
400 MHz from the codes that the band search and gain calibration leave.
After the block fit, the loop model's cold start at the corner gives those
codes (band 4, 16 legs, pump code 2) and the time at which tracking begins.
Band 4 at 16 legs runs about 3.5 legs below 3.2 GHz, so vctrl climbs above
vhigh and the controller adds legs, one per 128 reference cycles, before
its first Locked.

The whole tracking on transistors takes about three hours of CPU, more than
the CI run's two hours, so CI runs a two-run form. The loop model tracks
from the search's codes with vctrl at vmid (start_tb, the start of Loop
model, Section 6.1) and gives the legs at its Locked that holds and the time
of its last leg step. The whole transistor deck then starts from those legs
with vctrl parked at vmid by the park switch (Section 5) and runs for 300 ns
at the corner's step, through the first Locked and the opening of the leg
ramp. ACQUIRE_RUN=whole (make acquire-whole) runs the whole deck from the
search's codes for 1700 ns instead.

The bench prints every thermometer step and every edge of Locked. Its
figures are taken as the table below gives.

=============  =======================================================  ====================
Figure         Taken as                                                 Row
=============  =======================================================  ====================
locked_drops   falls of Locked after its first rise on transistors,     acquire_locked_drops
               with the falls after the model's first Locked added in
               the two-run form
open_spur_dbc  reference spur of the clki edges from 10 ns after the    acquire_spur
               first Locked to the end of the transistor run
held_lock_ns   first reference edge to the last rise of Locked, where
               Locked stays high to the end and the end is at least
               150 ns after it (400 ns in the whole run)
cold_lock_us   the model's entry into tracking, the model's time to     acquire_cold_lock
               its last leg step in the two-run form, and held_lock_ns
=============  =======================================================  ====================

A run that does not hold Locked that long gives no cold lock, and the row
fails.

9.1 Two-run form
~~~~~~~~~~~~~~~~

The table gives the acquire bench of the CI run of commit dc36abd. The walk
comes from the loop model fitted in that run, and the rest from the
schematic netlists. Times are from the start of each run, with the first
reference edge at 0.2 ns in the model and 0.22 ns on transistors.

==========================================  ==============================
Event or figure                             tt, 400 MHz
==========================================  ==============================
tracking starts after reset (model)         9.67 µs
model, thermometer 16 to 20 legs            65.2, 385.2, 705.2, 1025.2 ns
model, Locked that holds                    1212.7 ns, 20 legs
transistors, first Locked                   82.74 ns
vctrl at the first Locked                   0.358 V
locked_drops (model, transistors)           0, 0
open_spur_dbc                               -43.4
held_lock_ns                                82.52
cold_lock_us                                10.78
vctrl and lock error at the end             0.392 V, 1.94 ps
Transistor CPU time (s)                     1909
==========================================  ==============================

The model takes its four steps at 128-cycle intervals, as the whole run on
transistors does (Section 9.2). From 20 legs and vmid the transistors lock
after 32 reference cycles inside the window, with vctrl still settling
towards its locked value, and Locked opens out_en and raises ramp. Locked
then stays high to the end of the run.

9.2 Whole run
~~~~~~~~~~~~~

The whole run, signoff sim signoff/devon_quad.toml acquire --corner tt at
commit 5bbbd9f, whose circuits, controller and deck are those of the present
tree, ran the form that make acquire-whole now runs, on the schematic
netlists. Times of the events are from the start of the run, with the first
reference edge at 0.22 ns.

==========================================  ====================
Event or figure                             tt, 400 MHz
==========================================  ====================
tracking starts after reset (model)         9.67 µs
thermometer 16 to 17 legs                   65.24 ns
thermometer 17 to 18 legs                   385.24 ns
thermometer 18 to 19 legs                   705.24 ns
thermometer 19 to 20 legs                   1025.24 ns
Locked rises                                1190.24 ns
legs and vctrl at the first Locked          20, 0.419 V
locked_drops                                0
open_spur_dbc                               -52.1
held_lock_ns                                1190.0
cold_lock_us                                10.86
vctrl and lock error at 1700 ns             0.393 V, 3.23 ps
Transistor CPU time (s)                     11196
==========================================  ====================

vctrl is still above vhigh at the end of the 128-cycle hold-off after each
of the first three steps, so the controller takes a fourth. With 20 legs
vctrl falls inside the window, and the first Locked comes once the feedback
has been inside the PFD window with both comparators quiet for 32 cycles, as
the lock rule asks (PLL controller, Section 6). Locked opens out_en and
raises ramp. The tail's step at the ramp rise is within 0.1 µA at tt (Ring
oscillator, Section 5.1), and Locked stays high for the 510 ns to the end of
the run. The model's walk in the two-run form takes the same four steps at
the same times, and its Locked comes 22 ns later than on transistors.

9.3 Run time
~~~~~~~~~~~~

In the CI run of commit dc36abd the acquire bench took 39 minutes on one
core: 452 s of CPU for the block fit and the model runs, and 1909 s for the
300 ns transistor run. Sign-off started it 21 minutes into the spec check,
once the benches of the specification's own rows had their slots. The whole
run from the search's codes takes about three hours on one core (Section
9.2).

10. Behavioural views
---------------------

make loop-behavioural closes the same harness and co-simulated controller
around behavioural views of every block (bench/loop/views), which are never
part of the transistor deck. With the controller of commit e56f79e it gave
therm_steps 1, lock_error_ps 6.66 and spur_dbc -50.7 (PLL controller,
Section 7). These figures come from the views, not from transistors.

11. Power
---------

The power row of the specification is taken from the ten cycles in lock at
tt (Section 7.4), on transistors without the controller. The controller's
power is estimated by the OpenROAD flow (PLL controller, Section 9) with
OpenSTA's default activity at the flow's clocks (clk_ref at 500 MHz, clk_fb
at 796.6 MHz), faster than the loop's, so it is an upper estimate. The table
below gives both, with the analog loop from the whole form at tt.

===================================================  ==========  =====================================================
Supply power                                         mW          Source
===================================================  ==========  =====================================================
analog loop at 3.2 GHz, tt, locked                   0.978       make loop-whole CORNER=tt at commit 1effe82,
                                                                 schematic netlists (Section 8)
controller, flow estimate, fast corner               8.86        flow bench (OpenROAD report_power, default
                                                                 activity), signoff sim on commit a648072
controller, flow estimate, slow corner               5.33        the same flow run
analog loop and controller, fast-corner estimate     9.84        sum of the first two lines
===================================================  ==========  =====================================================

The sum stays inside the specification's 20 mW, although the row itself
judges only the transistor figure.

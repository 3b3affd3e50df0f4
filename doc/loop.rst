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
every block in its cells. In CI it runs the specification's two-run form
(Section 8). With LOOP_RUN set to whole (make loop-whole CORNER=...) it
runs the whole transistor loop instead, in three parts at its corner:

1. the model bench's block simulations and fit, which give the loop model
   its parameters at that corner,
2. the whole loop on transistors (bench/loop.sp with bench/loop/harness.sp),
   whose figures bench/loop/post.py takes from the waveforms,
3. the loop model from the transistor run's start, and the comparison of
   the two settling transients (Section 4).

The transistor deck is assembled in the run folder from the corner's header
and netlists and the body of bench/loop.sp, with the project's paths written
in. The co-simulated controller is compiled there as well, with the start
codes of the run's corner from the presets table (Section 7.1), which is
the only place these codes are set for both runs. The run's .spiceinit sets
xtrtol to 7 itself, since a command bench does not get the configuration's
init lines. The bench fails when ngspice aborts, reports "Timestep too
small" or writes no waveforms.

The transistor deck has every analog block on transistors and the
controller (rtl/) in co-simulation through d_cosim and Icarus. The reference is a 400 MHz ideal edge through two real
inverters. The controller starts from its corner's start codes (at tt band 4,
thermometer 18, pump code 2), vctrl starts 15 mV above vhigh, and the bias
cell, the pumps and the filters start from the operating point of the same
deck (Section 6). The first decision adds a leg, so the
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
at 83 ns. At ss the typical corner's band
and thermometer presets leave the ring outside the fine range, so the loop
does not lock in the run. At ff ngspice stops with "timestep too small" about
1.5 ns into the ring's start. Section 7 gives the corners' own start codes
and the runs made with them. Every corner's run takes more
than the 30 minutes of CPU that the specification allows for one corner, so
the two-run form is the next step.

4. Settling against the model
-----------------------------

4.1 Start of the model run
~~~~~~~~~~~~~~~~~~~~~~~~~~

The loop model (the block models around the real pll_ctrl, fitted at the
corner) is run by bench/model/start_tb.sv from the start of the transistor
run. It takes the same start codes from the presets table, starts vctrl where the
transistor run started it (vhigh of the operating point plus 15 mV, Section
6), and puts its first reference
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

With the tail of the filtered reference, the whole loop was run at tt with
make loop-whole CORNER=tt (LOOP_RUN=whole signoff sim loop --corner tt) at
commit 8eb8f65, whose reference filter was 1 MΩ and 16 pF before the
product's 1.5 MΩ and 7 pF, on the schematic netlists. Every node started
from the deck's operating point, with pbf 0.021 mV from pbias. The table
gives its figures.

=========================  ============  ==========
Figure                     Transistors   Model
=========================  ============  ==========
lock_error_ps              2.92
spur_dbc (clki)            -61.2
power_mw                   0.953
therm_steps                1             1
first_error_ps             -68.1         77.0
Band settling time         148.6 ns      161.2 ns
Decay time                 56.1 ns       123.7 ns
settling_mismatch_pct      120.6
CPU time                   2088 s        0.6 s
=========================  ============  ==========

The loop locks and the lock, spur and power rows are met. The whole form
prints no count or sign figure, so those two rows have no value and the
target exits 1 (pending as loop_whole_corners). The model from the same
start gives a first error of the other sign and a decay twice as long, so
model_agreement misses at 120.6% in this form (pending as
devon_quad:spec:model_agreement). The power is 0.953 mW against 0.856 mW
with the earlier tail. The ten-cycle run of the two-run form reads 1.60 mW
at tt (signoff sim loop at tt at commit 5ebcea1). Its controller starts from
reset and is not yet Locked, so ramp stays low through the run and the ramp
booster, which runs twelve more copies of the sum mirror while ramp is low,
conducts. How much of the difference the booster takes has not been
measured, and the run does not yet hold ramp high as a locked loop does
(pending as loop_cycles_ramp_state).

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

Every deck of the loop bench starts with uic from the operating point of the
same deck, solved in the same bench run at its corner. The bias cell takes
150 ns to start at tt and 300 ns at ss (bias bench), and several nodes sit
behind time constants longer than a run, so a deck that started them from
0 V would spend its run charging them. Before each transient the bench runs
an operating point of the deck with every XSPICE part replaced by a source
at the level the controller drives at the start. The codes are the run's
start codes, osc_en, pump_en and out_en are low, pfd_rst is high, ref_en is
high and fast is low. park is held low, because the park switch would tie
the held vctrl to vmid and pull the thresholds ladder with it. vctrl is held
at vhigh of the same solution plus 15 mV (Section 7.1), or at the locked
value of a run started in lock (Section 8.1). The solution gives an .ic for
the nodes in the table below, which the bench appends to the run's harness.
The ring, converters, dividers and PFD start from 0 V and are released by
the controller at the first reference edge. Because the run uses uic, the
supplies are also given their own .ic, so that capacitors to vdd start with
the right voltage.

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
(1 GΩ from every node to ground), which converges but holds pbf 0.8 mV below
pbias through the filter resistor. Each later run ties every node through
1 GΩ to its voltage in the run before, so the shunts carry almost no current
at the answer and their error falls about a thousandfold a run on a node
that the circuit holds. The bench stops when the held nodes move by less
than 1 µV. After four such runs, or at a pinned run that finds no
solution, it takes the last solved one where vctrl, pbias, nbias, the
ladder and pbf moved by less than 1 µV, and fails otherwise. At
ff the first of them moved pbf from 0.78 mV below pbias to 6 µV above it,
and after three the nodes that only leakage defines still moved (the
disabled pumps' amplifier nodes by up to 4 mV and nramp by 2.3 mV), while
every node of that list moved by less than 20 nV.

The bench fails when the reference filter node at the start is more than
0.1 mV from pbias, once every run has printed its figures. On a tail
without that node the check is not made.
The node list and the check are in bench/model/start_state.py, and each run
folder keeps the operating point deck (start_op.sp), its solution and the
start values that the run took (start_state.json).

Three simulator settings are needed. The comparators' plate nodes need
cshunt = 1e-17 F, without which the time step collapses at a decision. The
XSPICE parts cut the truncation tolerance to 1 unless xtrtol is set, so the
configuration sets it to 7. The behavioural views drive the reference
through a resistor, because transistor inverters next to the XSPICE views
collapsed the time step at the reference edges.

7. Corners
----------

7.1 Start codes
~~~~~~~~~~~~~~~

Each corner's run starts from the codes that the controller's own band
search and gain calibration would reach there for 3.2 GHz from a 400 MHz
reference, with the thermometer one leg short of its place in lock. The
codes are set once, in bench/loop/presets.csv, which the loop bench, the
quadrature bench and the controller build (make rtl, from the tt row) read.
The table below is that file.

.. csv-table::
   :file: ../bench/loop/presets.csv
   :header-rows: 1

The codes follow three rules.

- The band search counts the feedback with 16 legs and vctrl parked at
  vmid (0.475 vdd). Its binary search and the final count of 256 cycles at
  the band found and the next one up leave the band whose frequency there
  is nearest 3.2 GHz.
- The gain calibration counts 256 reference cycles at 8 and at 24 legs. At
  400 MHz the difference is 80 counts per GHz, and the gain table with its
  nominal leg step of 24.6 MHz gives code 1 for 35 to 42 counts, code 2 for
  29 to 34, code 3 for 24 to 28 and code 4 for 20 to 23.
- vctrl starts 15 mV above vhigh, so the first decision adds a leg. The
  start thermometer is the largest at which the ring with vctrl at vhigh
  stays below 3.2 GHz, so after that one step 3.2 GHz lies inside the
  window and no second step is due within the run.

The frequencies behind the rows are given below. Those of the chosen band
at 16 legs and vmid, and of band 8 at ss, come from the ring bench
(signoff sim signoff/devon_quad.toml ring --corner ss and --corner ff, and
at tt the run recorded in the Ring datasheet, Section 5, all on the
schematic netlists). The others come from runs of vco at fixed codes, with
bias_cgm and the ring bench's loads, on the same schematic netlists and
corner settings, made outside signoff in /tmp/h1/codes. The start of vctrl
is vhigh of the deck's operating point plus 15 mV (Section 6). The ladder
puts vhigh at 0.70 vdd, so vctrl starts at 0.505 V at tt, 0.4805 V at ss and
0.5295 V at ff.

======================================  ============  ============  ============
Frequency (GHz)                         tt            ss            ff
======================================  ============  ============  ============
Chosen band, 16 legs, vmid              3.114 (4)     3.130 (7)     3.412 (4)
Next band, 16 legs, vmid                3.323 (5)     3.389 (8)     2.879 (3)
Chosen band, 8 legs, vmid               2.891         2.956         3.145
Chosen band, 24 legs, vmid              3.302         3.265         3.648
Calibration counts, 24 less 8 legs      32 to 34      24 to 26      39 to 41
Start thermometer, vctrl at its start   3.1989 (18)   3.1915 (18)   3.2014 (8)
One leg more, vctrl at its start        3.2226 (19)   3.2086 (19)   3.2363 (9)
======================================  ============  ============  ============

The ring bench's K_VV (187, 142 and 250 MHz/V at tt, ss and ff) moves the
last two rows by 2.8, 2.1 and 3.8 MHz over the 15 mV down to vhigh. That
leaves 3.1961 and 3.2198 GHz at tt, 3.1894 and 3.2065 GHz at ss, and
3.1976 and 3.2326 GHz at ff on either side of 3.2 GHz. At ff the start
thermometer is therefore 8 although the ring already runs 1.4 MHz above
3.2 GHz there at the start of vctrl. The leg step that the calibration sees
over 8 to 24 legs (19.3 MHz at ss) is larger than the ring bench's step
from 16 to 17 legs (18.3 MHz), because the frequency rises less than
linearly with the current, and the count puts ss at code 3 rather than 4.
The tt row, the bring-up set of the first loop runs, follows the same
rules.

7.2 Fast corner
~~~~~~~~~~~~~~~

At ff the transistor run stops with "timestep too small" within its first
edges when the maximum step is 6 ps. From the fast corner's codes the stop
comes at 1.539 ns, on the first edges of a converter and its TSPC divider
after the controller releases them. Such an edge ends inside one 6 ps step
at ff, and the first Newton solve over it runs away, because the kit's
BSIM-CMG has no voltage limiting. The iterate ends in NaN, and ngspice
starts every retry from it, so no shorter step converges again (design
failure note "Closed loop at ff stops within its first edges"). No mend in
the circuit or in the reference's source impedance removes this. Every run
at ff therefore takes a 3 ps maximum step, at which the deck's first 3 ns
met no Newton failure.

7.3 Whole runs at ss and ff
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The whole transistor run was made at ss with the loop bench as it stands
(make loop-whole CORNER=ss, which runs signoff sim signoff/devon_quad.toml
loop --corner ss with LOOP_RUN=whole, run folder
build/signoff/devon_quad.sim.loop/spec/loop/ss, schematic netlists). At ff
the same bench stops (Section 7.2), so the ff figures come from a copy of
the tree in /tmp/h1/repo whose harness sets a maximum step of 3 ps, run
through bench/model/transistor.py outside signoff at ff in /tmp/h1/ff3 on
the schematic netlists. They show whether the loop locks from the fast
corner's codes, and they are not the bench's figures. The table gives the
transistor run's figures.

==========================  ======================  ==================
Figure                      ss                      ff (3 ps)
==========================  ======================  ==================
lock_error_ps               10.15                   0.85
spur_dbc (clki)             -53.5                   -57.5
power_mw                    0.791                   0.843
therm_steps                 1                       1
first_error_ps              92.5                    -72.1
settling_mismatch_pct       none (model)            5.6
Transistor run              about 39 min elapsed    69.6 min of CPU
==========================  ======================  ==================

At ss the first decision adds leg 19 at 7.74 ns. The phase error falls from
92.5 ps and leaves the 20 ps band for the last time at 51.5 ns, with a
decay time of 28.9 ns (both taken from the run's waveforms with the bench's
own measures after it had exited), reaches -17 ps near 140 ns and
creeps back to -8.6 ps at the end, and the last ten cycles stay within
10.2 ps. Locked rises at 82.7 ns. vctrl ends at 0.472 V, 6 mV above vhigh
(0.466 V), so in the loop the ring at 19 legs runs about 7 MHz below the
fixed-code runs of Section 7.1, and the controller would add a twentieth
leg once the hold-off after the first step has run out, after the end of
the run. The bench still exits non-zero at ss, because the loop model from
the same start (the model bench's fit at ss) does not settle within the
run. Its error swings from 92.5 ps to -97 ps by 60 ns and is still -31 ps
at 300 ns, so no band settling time and no settling_mismatch_pct exist.
The cause was the block fit, which put the ring 0.57% fast at the ss
operating point (Section 8.6). The ss transistor run is a
single ngspice process on a shared machine, so its elapsed time bounds its
CPU time, and the block fit took about 3.5 minutes there.

At ff with the 3 ps step the first decision adds leg 9 at 5.24 ns. The
error runs from -72.1 ps to a peak near -115 ps at 45 ns, leaves the 20 ps
band for the last time at 152.1 ns, and ends at 0.8 ps with vctrl at
0.422 V, inside the window. Locked rises at 162.7 ns and opens the output
gate, so the converters' gate has run at ff inside the closed loop at this
step. The model from the same start gives a band settling time of 160.7 ns
and a decay time of 74.9 ns against the transistors' 152.1 and 79.1 ns,
which is a mismatch of 5.6%. The run took 4179 s of CPU for the transistor
run and 245 s for the block fit (transistor_cpu_s and blocks_cpu_s), more
than twice the 30 minutes of the specification for one corner.

Every run made for these corners is listed below. All are on the schematic
netlists.

=======  ===========  ==============================================  =====================================
Corner   Codes        Run and folder                                  Result
=======  ===========  ==============================================  =====================================
ss       7, 18, 3     make loop-whole CORNER=ss, in                   locks, lock error 10.15 ps, model
                      build/signoff/devon_quad.sim.loop/spec/loop/ss  does not settle, bench exits non-zero
ss       7, 19, 3     transistor.py outside signoff with the first    lock error 44.9 ps at 300 ns, spur
                      run's model fit, /tmp/h1/ss2                    -37.6 dBc, error peaks at -106 ps
ff       4, 8, 1      3 ns of the bench's deck, /tmp/h1/ffrep         stops at 1.539 ns (Section 7.2)
ff       4, 8, 1      transistor.py outside signoff, 3 ps maximum     locks, lock error 0.85 ps,
                      step, /tmp/h1/ff3                               mismatch 5.6%
=======  ===========  ==============================================  =====================================

The codes are band, legs and pump code. The second ss run started one leg
higher, so its first step took the ring about 18 MHz past 3.2 GHz. Its
error peaked at -106 ps and was still -43 ps at 300 ns with vctrl at
0.369 V, so the table keeps 18 legs at ss, whose run ends locked with vctrl
just above vhigh.

8. Two-run form
---------------

8.1 Runs
~~~~~~~~

The whole transistor run takes more than 30 minutes of CPU at every corner,
so the loop bench runs the specification's two-run form in its place. The
whole run stays the make target loop-whole (the same bench with LOOP_RUN
set to whole), whose results are recorded in Sections 3 and 7. After the
block fit, the bench makes the runs below, all with the harness and the
co-simulated controller of the whole run and at the bench's corner.

=================  ==========================================  ================
Run                What it contains                            Length
=================  ==========================================  ================
start_transistors  the whole transistor deck from its start    4.5 ns
start_views        the settling deck from the same start       4.5 ns
settling           PFD, both pumps, comparators, thresholds,   300 ns
                   bias, C_I and park switch on transistors,
                   oscillator and dividers as fitted views
prediction         the whole transistor deck started in lock,  14.2 ns
                   output gate open
cycles             the whole transistor deck started in lock,  51.4 ns
                   output gate open, one reference step
=================  ==========================================  ================

The settling run starts as the whole run does, from the corner's start
codes with vctrl 15 mV above vhigh. The views' own first phase error
differs from the transistors' (at tt -155 ps against +26.9 ps), so the two
start runs measure both, and the settling run moves its first rising
reference edge by the difference. The controller enables the ring on that
edge and the later edges keep their times, so the settling run starts with
the transistors' first error. The loop model is then run from the settling
run's start and compared with it as in Section 4.

Every run at ss keeps the harness's maximum step of 6 ps, since a longer
one stops at the PFD's release (design failure note "Settling run stopped
at the PFD's release with a longer step"). At tt every run takes 5 ps,
because the views deck started from its operating point stops at 6 ps
(design failure note "Views deck at tt stopped at 1.8 ns once started from
its operating point"). At ff the whole transistor deck and
the settling deck both stop with "timestep too small" at 6 ps (design
failure note "Closed loop at ff stops within its first edges"), so every
run there takes a maximum step of 3 ps.

The cycles run starts in lock from the end of the settling run. The
controller is compiled with the settled thermometer, iprop starts at its
mean over the settling run's last reference cycle, and a bridge holds the
output gate open from the start in place of the controller's out_en. vctrl
does not take the settled value of the views. It starts where the fitted
ring runs at eight times the reference at the settled codes and iprop
(two_run.locked_vctrl, from the ring_current and tail decks of the block
fit at the corner), and the operating point of the deck is solved with
vctrl held there (Section 6). The first reference edge is moved so that the
ten locked cycles start at the settled phase, the median error of the
settling run's last ten cycles. The ring starts on the first reference
edge with its tail at 0 V and runs slow for its first three cycles, so the
locked cycles are counted from the fourth reference edge after the first
feedback edge. The prediction run is the same deck with the first edge
unmoved, stopped after that fourth edge, and its error there gives the
shift. At ss this start leaves the ten cycles out of lock (design failure
note "Ten-cycle run drifted out of lock at ss"). The fifteenth rising edge after the first and every later edge come
30 ps early, a phase step of the reference, and the run ends 5.5 periods
after that step.

8.2 Fitted views
~~~~~~~~~~~~~~~~

The oscillator view (bench/loop/views/ring_fitted.sp) stands for the ring,
tail, converters and first divider, and the divider view
(bench/loop/views/divider_fitted.sp) for the chain from the I tap to fb.
The bench writes their parameters into the run folder (fitted_views.sp)
from the block fit at its corner, and replaces the divider chain of
pll_core with the divider view in a copy (settling_core.sp). The views
compute what the loop model computes (Loop model, Section 2), from the
sources below. They are behavioural and appear in the settling and
start_views runs only, as the specification's two-run form allows.

===========================  ==============================================
View quantity                Source at the corner
===========================  ==============================================
Ring frequency               log-log cubic of the ring_current deck
Band gain, legs, fine path   tail deck (band sweeps, leg counts, vctrl
                             sweep)
Diode and proportional gain  tail deck iprop sweep, both as functions of
                             the iprop voltage
Leg ramp time constant       tail deck AC response with ramp high
Restart time                 ring_current deck
Divider delay                divider deck
===========================  ==============================================

The oscillator view integrates the ring's phase in cycles on a node, from
the restart time after osc_en, at the frequency of the fitted tail current.
The proportional pump on transistors works into a diode view that passes
the tail diode's current at each iprop voltage, and the frequency follows
the iprop voltage through the same sweep, so the pump sees the load of the
real tail. The divider view holds the ring's phase when rst falls and
raises fb at the fourth tap edge after it and every eighth after that,
delayed by the divider's delay. The views drive no clock outputs, so spur
and power come from the cycles run.

8.3 Count and sign
~~~~~~~~~~~~~~~~~~

The cycles run is judged on the edges below, all at vdd/2.

- Lock. The ten reference edges from the fourth after the first feedback
  edge on must end before the step, and the largest offset of their feedback edges is
  cycles_lock_error_ps. The bench fails when it is over 20 ps, because the
  count and the spur would not then be those of a locked loop.
- Count. Each of those ten reference edges owns the feedback edges within
  half a period of it, and must own exactly one. Each feedback period among
  them must hold exactly eight rising edges of the ring's I tap.
  count_errors is the number of cycles and periods that break either rule.
- Sign. The step makes the feedback edge 30 ps late against the reference.
  The correction is judged from the step edge for as long as the phase
  error keeps its sign (at least three cycles, at most ten). A late feedback
  edge must raise vctrl over the window and draw a net charge out of iprop.
  The charge of each cycle is the integral of v(iprop) from a quarter
  period before its reference edge to a quarter after, less the line
  between those two points, divided by the slope of the iprop voltage
  against the current drawn in the tail deck. sign_errors counts the two
  that move the wrong way. The bench fails when the error at the step edge
  is under 8 ps.

The spur is fitted on the clki edges of the ten locked cycles (25 ns, from
half a period after the first of them), which separates the reference spur
from components 40 MHz away. The power is the mean over the same window,
with clki and clkq switching.

8.4 Figures and CPU time
~~~~~~~~~~~~~~~~~~~~~~~~

The table gives the run that each figure of the bench comes from.

=========================  =============================================
Figure                     Run
=========================  =============================================
lock_error_ps              settling
therm_steps                settling
settling_mismatch_pct      settling against the loop model
spur_dbc                   cycles, ten locked cycles
power_mw                   cycles, ten locked cycles
count_errors               cycles, ten locked cycles
cycles_lock_error_ps       cycles, ten locked cycles
sign_errors                cycles, after the reference step
=========================  =============================================

8.5 Results
~~~~~~~~~~~

The bench was run in its two-run form with signoff sim loop on a private
clone of commit cb9caf0 carrying the working tree of the time, on the
schematic netlists, once at each corner. The table gives its figures.

================================  ==========  ==========  ==========
Figure                            tt          ss          ff
================================  ==========  ==========  ==========
lock_error_ps                     13.56       28.79       0.46
therm_steps                       1           1           1
First error, start_transistors    26.9 ps     92.5 ps     -72.3 ps
First error, start_views          -155.0 ps   -107.6 ps   -149.0 ps
First error, settling             31.3 ps     92.6 ps     -71.4 ps
Band settling, settling run       236.0 ns    none        143.3 ns
Band settling, model              257.7 ns    none        160.7 ns
Decay time, settling run          102.6 ns    none        74.6 ns
Decay time, model                 104.1 ns    none        75.0 ns
settling_mismatch_pct             9.21        none        12.19
count_errors                      0           0           0
sign_errors                       0           0           0
First error in the sign window    61.6 ps     77.0 ps     45.5 ps
Cycles in the sign window         6           8           3
vctrl change over the window      +3.09 mV    +5.83 mV    +1.32 mV
Charge drawn from iprop           +9.21 fC    +18.6 fC    +3.74 fC
spur_dbc (clki)                   -54.8       -38.2       -36.5
power_mw                          0.867       0.803       0.856
================================  ==========  ==========  ==========

The CPU time of each run is printed by the bench as a figure, and the table
below gives it. The ff runs take a maximum step of 3 ps (Section 8.1). A
repeat at tt with the tree's final bench gave the same figures in
17.8 minutes, so the times move by about a minute with the machine's load.

================================  ==========  ==========  ==========
Run                               tt          ss          ff
================================  ==========  ==========  ==========
Block simulations and fit         241 s       254 s       297 s
start_transistors                 35 s        32 s        61 s
start_views                       9 s         9 s         17 s
settling                          563 s       573 s       904 s
Loop model from the start         0.7 s       0.6 s       0.5 s
prediction                        12 s        12 s        22 s
cycles                            266 s       233 s       429 s
Whole bench                       18.8 min    18.6 min    28.8 min
================================  ==========  ==========  ==========

At tt the settling run settles as the whole run did (232.1 ns band
settling and 95.7 ns decay there, Section 4.3) and agrees with the loop
model within 9.2%. At ff it settles and agrees with the model within 12.2%.
The views and the loop model start the ring earlier than the transistors
do. Their first feedback edge comes 182 ps ahead of the transistors' at tt,
200 ps at ss and 77 ps at ff, and the model's own first error at tt is
-194.8 ps, so the restart time that the ring_current deck gives does not
carry over to the loop's start. The two start runs and the model's
alignment (Section 4.1) take that difference out of both comparisons.

At ss the settling run does not settle within its 300 ns. Its error swings
from 92.6 ps to -83 ps by 70 ns and is still -27 ps at the end, while the
whole transistor run at ss leaves the 20 ps band for the last time at
51.5 ns (Section 7.3). The loop model from the same start follows the views
(-97 ps near 75 ns, -34 ps at 278 ns), so the block fit at ss, which the
views and the model share, misses what the transistors do after the leg
step. A tail deck swept at band 7, the band of the ss run, gave the same
gains at 19 legs and 0.43 V as band 4 carried over by the band gain
(K_VV 162.4 against 162.2 MHz/V, leg step 19.1 MHz, K_P 391.5 against
391.0 MHz, outside signoff in /tmp/h2/dev/ss7), so the carry-over is not
the cause. The bench prints no settling_mismatch_pct at ss and exits
non-zero there. The cycles run at ss starts from the views' unsettled end
state, so its error a period after pump_en is 77 ps, and its spur includes
that larger correction.

The cycles run counts right and corrects with the right sign at every
corner. Its spur comes within 3.2 dB of the specification's -35 dBc at ss
and 1.5 dB at ff, where the whole transistor runs gave -53.5 dBc (ss,
Section 7.3), because the window still holds the correction of a 45 to
77 ps error. A cycles run started with a smaller offset, or a separate one
held in lock, would give a fairer figure. At ff the whole bench takes
28.8 minutes of CPU, close to the 30 that the specification allows.

8.6 Fit at the loop's operating point
-------------------------------------

The ss miss above came from the block fit. At band 7, 19 legs and vctrl
0.4746 V it gave 3.2182 GHz, while the ring in the whole transistor loop ran
at about 3.2000 GHz, so the views and the model needed vctrl about 113 mV
lower than the transistors. The fit now sweeps the tail at the corner's
preset band with vtop loaded as the ring loads it, and runs the ring fit
with the loop deck's cshunt and step. The design failure note on the loop
model beside the ss run gives the parts of the offset. The table below
gives the loop bench after the change, from signoff sim runs of the loop
bench on the schematic netlists in a clone of the tree with the change
(folders /tmp/h9/repo/build/signoff/devon_quad.sim.loop_tt, loop_ss and
loop_ff).

================================  ===============  ===============  ===============
Figure                            tt               ss               ff
================================  ===============  ===============  ===============
lock_error_ps (settling run)      10.86            8.21             0.46
settling_mismatch_pct             13.25            522.5            11.61
Band settling, run / model (ns)   214.5 / 242.9    33.2 / 206.7     145.3 / 162.1
count_errors / sign_errors        0 / 0            0 / 0            0 / 0
spur_dbc (cycles run)             -46.9            -54.2            -37.1
power_mw (cycles run)             0.867            0.801            0.856
CPU of the bench                  1010 s           912 s            1739 s
================================  ===============  ===============  ===============

The settling run at ss now settles in 33.2 ns and locks, so lock_corners is
met at every corner. The loop model from the same start still leaves the
20 ps band with a trough of -28.9 ps near 100 ns, against -19.1 ps in the
settling run, so its band settling time is 206.7 ns and the mismatch at ss
is 522%. The model's slow undershoot is 1.3 to 1.5 times the settling
run's at tt and ss, and its cause is not found. The model bench rows hold
at every corner with the change (peaking 1.20, 0.75 and 1.87 dB at tt, ss
and ff, signoff sim model in the same clone).

The CI run of commit dff0a0a (.ci/run on a clean clone, schematic
netlists), made after the ramp resistor of ring_tail was raised to 12 MΩ,
gave the figures below. The ramp resistor is the only change to the
circuit between the two tables. The tt figures moved most (lock error 9.66
against 10.86 ps, spur -42.4 against -46.9 dBc), and the cause of the tt
spur change was not looked into.

================================  ===============  ===============  ===============
Figure                            tt               ss               ff
================================  ===============  ===============  ===============
lock_error_ps (settling run)      9.66             8.21             0.46
settling_mismatch_pct             14.84            522.4            11.58
spur_dbc (cycles run)             -42.4            -54.0            -37.1
power_mw (cycles run)             0.867            0.801            0.856
CPU of the bench                  995 s            969 s            1529 s
================================  ===============  ===============  ===============

The settling run at tt of the CI run of commit 3dedc5d is drawn in
doc/plots/lock_transient.png (vctrl, legs on and the edge offset of each
reference cycle). The first decision adds leg 19 at about 5 ns, the offset
reaches about -80 ps near 55 ns and comes inside 20 ps near 200 ns.

8.7 Start from the operating point
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The loop bench was run with every deck started from its operating point
(Section 6) and the ten-cycle run held in lock (Sections 8.1 and 8.3), with
signoff sim loop on the schematic netlists. The first run (commit 476d7cf)
counted its ten cycles from the first feedback edge and left the lock band
in the ring's start cycles (design failure note "Ten-cycle run left the
lock band in the ring's start cycles"). The second ran in a clone of
commit 16dd469, the earlier tail, with the bench changes of commits
ce1320c, 4abe058 and c13a1c9 applied (build/old/build/sim/loop_tt and
loop_ss in the working tree), at tt and at ss. The table gives all three.

================================  ===============  ===============  ===============
Figure                            tt, 476d7cf      tt, 16dd469      ss, 16dd469
                                                   with the bench   with the bench
                                                   changes          changes
================================  ===============  ===============  ===============
lock_error_ps (settling run)      11.64            12.24            10.51
settling_mismatch_pct             5.46             3.65             28.5 (missed)
Band settling, run / model (ns)   221.3 / 233.3    225.1 / 233.3    148.7 / 191.1
Decay time, run / model (ns)      102.7 / 106.0    102.8 / 105.9    15.5 / 16.6
First error, start_transistors    9.0 ps           7.9 ps           65.8 ps
Settled error (last ten cycles)   -10.2 ps         -10.9 ps         -9.9 ps
Settled vctrl of the views        0.4117 V         0.4138 V         0.4556 V
vctrl of the ten-cycle run        0.4128 V         0.4149 V         0.4560 V
cycles_lock_error_ps              21.2 (fails)     6.42             10.24
Error, first and last locked      1.8 / 20.7 ps    -2.3 / 6.4 ps    -0.6 / 10.2 ps
count_errors                      0                0                0
spur_dbc (clki)                   -43.8            -53.2            -50.4
power_mw                          0.851            0.855            0.792
Error at the step edge            49.4 ps          36.3 ps          40.7 ps
Cycles in the sign window         4                4                4
vctrl change over the window      +2.97 mV         +2.18 mV         +1.93 mV
Charge drawn from iprop           +8.91 fC         +6.13 fC         +7.21 fC
sign_errors                       0                0                0
CPU of the settling run           317 s (6 ps)     415 s (5 ps)     355 s (6 ps)
CPU of prediction and cycles      8 s and 237 s    111 s and 386 s  79 s and 292 s
================================  ===============  ===============  ===============

Every loop row at tt is met in the second run, and at ss every row but
model_agreement, which falls from 522% (Section 8.6) to 28.5%. Held in
lock, the ten-cycle run gives a spur of -53.2 dBc at tt and -50.4 dBc at
ss, against -53.0 and -53.5 dBc from the whole transistor runs once
settled, where the earlier ten-cycle run gave -42.4 and -54.0 dBc while it
still corrected a start 30 ps from lock. The earlier run's frequency error
of 0.6% at tt (feedback period 2.485 ns) came from its start state. From
the operating point the transistor ring at the fitted vctrl holds the
period within 0.5 ps of 2.5 ns once its start cycles are over, and the
settling run at tt agrees with the loop model within 3.7%. No ff run with
these changes has been completed. At ff the start operating point needs
the fallback of Section 6 with every node but the held ones shunted.

On the filtered-reference tail (commit 84feee6, merged with the
controller of e56f79e) the bench does not reach the ten-cycle run at tt.
The block fit's rshunt holds the tail's filter node 8 mV below pbias, so
the fitted views run too fast and the settling run ends with vctrl at the
rail (design failure note "Settling run on the filtered-reference tail ran
to the rail"). Its operating point also puts the filter node 0.215 mV from
pbias at tt, over the bench's 0.1 mV (design failure note "Reference
filter node settles 0.2 mV from pbias"). Two 40 ns runs of the whole
transistor deck at tt on that tail, one from the operating point and one
with the filter node at 0 V, show that a filter node started at 0 V is why
the first redesign did not lock (design failure note "Loop on the
filtered-reference tail ran away from a reference filter at 0 V").

9. Power
--------

The power row of the specification is taken on transistors, from the ten
reference cycles of the loop bench at tt with clki and clkq switching. The
controller is not part of that netlist. Its power is estimated by the
OpenROAD flow (PLL controller, Section 9) with OpenSTA's default switching
activity at the flow's clocks (clk_ref at 500 MHz and clk_fb at 796.6 MHz),
which are faster than the 400 MHz reference and 3.2 GHz output of the
power row, so the controller's figure is an upper estimate. The table below
gives both.

===================================================  ==========  =====================================================
Supply power                                         mW          Source
===================================================  ==========  =====================================================
analog loop at 3.2 GHz, tt, locked                   0.867       loop bench, cycles run, schematic netlists,
                                                                 CI run of commit dff0a0a
controller, flow estimate, fast corner               8.86        flow bench (OpenROAD report_power, default
                                                                 activity), signoff sim on commit a648072
controller, flow estimate, slow corner               5.33        the same flow run
analog loop and controller, fast-corner estimate     9.73        sum of the first two lines
===================================================  ==========  =====================================================

The sum stays inside the specification's 20 mW, although the row itself
judges only the transistor figure.

.. ----------------------------------------------------------------------------
.. clock_path.rst: output converters, dividers and PFD
.. ----------------------------------------------------------------------------

Output converters, dividers and PFD
===================================

1. Design
---------

Each ring tap drives a differential-to-CMOS converter (d2c). Both inputs
are coupled through 4 fF into inverters that a 400 kΩ feedback resistor
holds at their own trip points, so the switching threshold follows the
mean of the ring swing and the inverters' own offsets cancel. A second
inverter pair with light cross keepers restores full swing and puts the two
halves in step. The ungated output tap is one inverter after the second
stage. The gated output out is a nand of the second stage and a retimed
enable. The retiming flop is a static edge-triggered flop of six nand gates,
clocked by the rise of s2b, which is the fall of s2a. The retimed enable
therefore only moves while the clock is low, and out never starts or ends
with a short pulse. Every node of the flop has one static driver, so no node
is fought at a clock edge or left floating between edges.

The I converter's tap drives a TSPC divide-by-two (div2_tspc), followed by
two static master-slave dividers (div2_static). rst holds q low in both
without a clock. In div2_tspc reset discharges the precharged node and
cuts its precharge, and in div2_static a nand in the master and a nor in
the slave force the state. After rst falls, q rises on the first rising
clock edge.

The PFD (pfd) is two TSPC flops with the input tied high. The and of their
outputs resets both through a nand fed by an ideal resistor, which sets the
up/dn pulse at zero phase error. up and dnb are taken through a pass gate
and one inverter, upb and dn through two inverters, so the true and
complementary outputs switch together. rst forces the reset. The lock
window is sampled by a static flop a fixed delay after the first of the two
edges. A one-shot set by that edge drives the delay line, so the sample is
taken even when the up/dn pulse is only the reset width. The flop takes the
xnor of up and dn, which is high when the second edge has arrived within
the delay. inside is held until the next pair of edges and is low in reset.

2. Ports
--------

The ports of each cell are listed below in netlist order.

=============  ==============================================  ==========================================
Cell           Ports                                           Notes
=============  ==============================================  ==========================================
d2c            inp inn tap out en vdd vss                      tap is never gated, out is gated low by en
div2_tspc      clk rst q qb vdd vss                            q toggles on rising clk, rst holds q low
div2_static    clk rst q qb vdd vss                            q toggles on rising clk, rst holds q low
pfd            ref fb rst up upb dn dnb inside vdd vss         rising-edge PFD, rst holds up, dn, inside low
=============  ==============================================  ==========================================

3. Performance
--------------

The figures below come from the schematics (build/cells netlists) in the
benches of bench/blocks, at the project's tt, ss and ff corners, run with
the six-nand retiming flop. The ring is a stand-in of starved inverters at
3.2 GHz with a 0.5 V swing. d2c_tb runs at a 1 ps step, d2c_gate_tb at the
closed loop's 6 ps step with no shunt capacitance (3 ps at ff).

=====================================  ==========  ==========  ==========  ==================
Figure                                 tt          ss          ff          Bench
=====================================  ==========  ==========  ==========  ==================
out duty cycle (%)                     49.7        49.7        49.9        d2c_tb
out duty cycle, 0.4 V swing (%)        48.8                                d2c_tb
tap duty cycle (%)                     50.6        50.8        50.4        d2c_tb
narrowest out pulse over gating (%)    49.7        49.7        49.9        d2c_tb
ring edge rate at the input (mV/ps)    9.0         5.7         14.3        d2c_tb
out pulses while the gate toggles      18          18          17          d2c_gate_tb
narrowest out pulse, toggling (%)      49.6        50.0        49.9        d2c_gate_tb
widest out pulse, toggling (%)         50.0        50.5        50.1        d2c_gate_tb
out while gated, highest (mV)          1.0         0.8         1.6         d2c_gate_tb
partial out pulses                     0           0           0           d2c_gate_tb
longest tap period, toggling (%)       100.4       100.2       100.1       d2c_gate_tb
out rising edge, offsets summed (ps)   0.53        0.75        not run     d2c_mismatch_tb
out falling edge, offsets summed (ps)  0.93        1.44        not run     d2c_mismatch_tb
div2_tspc highest toggle (GHz)         40 or more  36          40 or more  div2_tb
div2_static highest toggle (GHz)       20 or more  14          20 or more  div2_tb
PFD reset pulse (ps)                   41.4        59.1        30.3        pfd_tb
PFD gain, -10 to +10 ps                1.08        1.08        1.08        pfd_tb
PFD gain fit deviation (ps)            0.11        0.10        0.12        pfd_tb
lock window, feedback early (ps)       100         150         80          pfd_tb
lock window, feedback late (ps)        100         140         70          pfd_tb
=====================================  ==========  ==========  ==========  ==================

The narrowest pulse in d2c_tb is taken over eight enable changes spread over
one clock period. d2c_gate_tb opens and closes the gate eight times, each
edge an eighth of a period later in the cycle than the one before, and
counts a partial pulse wherever out rises through a tenth of the supply but
not through nine tenths. The gated level is taken from a period and a
quarter after each closing to the next opening. The offset figures sum in
quadrature the edge shift of a 15 mV threshold offset on each transistor in
turn. The top of the divider sweep is 40 GHz, and both dividers also work at
1 GHz at every corner. The PFD gain is the slope of the up minus dn width
against the phase error, and a dead zone would show as a slope near zero.
The lock window is walked in 10 ps steps at 1 GHz, and at 250 MHz inside is
high at 0 and 75 ps and low at 150 ps at every corner. The converter also
holds 50.7% at 7 GHz (ff) and 48.9% at 2 GHz (ss).

4. Power
--------

The converters' share of the oscillator's power was taken at tt from
d2c_power_tb, which runs the oscillator (spice/vco.sp, schematic netlists)
with band 4, thermometer 20 and vctrl at mid-window, at 3.21 GHz, with
clki and clkq loaded as in the loop. Each figure is the mean over eight
periods with the gate closed (from 3 ns) and eight with it open (from 7 ns).
The converters' own share comes from the same deck with the four converters
moved onto a supply of their own, a netlist made for this run only.

=========================================  ===========  ===========
Supply power at 3.21 GHz, tt (mW)          Gate closed  Gate open
=========================================  ===========  ===========
oscillator, converters and first divider   0.636        0.659
four converters alone                      0.033        0.056
=========================================  ===========  ===========

Opening the gate adds 0.023 mW, the two delivered outputs and the two dummy
outputs switching their 2 fF loads.

5. Loads
--------

Each bench loads the block with its next stage as follows.

=============  ======================================================================
Node           Load in the bench
=============  ======================================================================
d2c inputs     starved inverter stand-in with 2.2 fF per node
d2c tap        one running div2_tspc, then one div2_static (d2c_gate_tb: div2_tspc in reset)
d2c out        2 fF plus 0.15 fF wire
d2c en         30 ps edge through 2 kΩ, 0.15 fF wire (d2c_gate_tb)
div2_tspc clk  inverter of two fins, as the converter's tap driver
divider q      the next div2_static, and 0.6 fF after the last one
pfd outputs    gates of a 20-fin and a 25-fin pump switch on each of up, upb, dn, dnb
pfd ref, fb    inverters of two fins
pfd inside     0.5 fF
=============  ======================================================================

6. Code steps, standby and restarts
-----------------------------------

The steps bench (bench/steps/run.py) runs the oscillator (vco, with
bias_cgm, the four converters, div2_tspc and its three dummies) and the two
div2_static stages of pll_core on the schematic netlists, and drives them
with the controller's own outputs. pll_ctrl runs in Icarus inside a short
testbench (bench/steps/steps_tb.sv) with a 500 MHz reference, and every
change of osc_en, out_en, band, therm, ramp and pfd_rst is recorded. Each
run replays a window of a recording as PWL sources with 30 ps edges, each
through two inverters on a bench supply, and every wait longer than 3 ns
between two changes is cut to 3 ns. The order of the changes, and their
spacing where it is below 3 ns, are those of the controller. The controller
is recorded rather than run in d_cosim because the transient costs about
7 s of CPU for each simulated ns, and the lock count, the restart wait and
the hold-offs would add several hundred ns with the ring running.

Two recordings are made from reset, one with band 8 and one with band 7 as
the reset band (the BAND_RESET parameter). Each holds a bring-up write of
the other band and 16 legs, without the skip bit, so that the bring-up band
is loaded at the end of the start wait with the ring running. The band-8
recording then goes on with one leg up and one leg down before the first
Locked, Locked with inside_window held high, a standby of 1 µs, the exit and
Locked again, a ramped leg after the exit hold-off, and a standby request of
one reference cycle, the shortest that the controller takes. The runs made
from the recordings are listed below, in the order in which they run.

=========  ===============================  ===============================================  ==========================
Run        Starts from                      Sequence replayed                                Judged
=========  ===============================  ===============================================  ==========================
standby    ring nodes and vtop at 0 V,      exit, divider release, outputs and ramp opened   pulses, restart from
           osc_en low, band 7, 16 legs      at Locked, ramped leg, shortest standby          discharged nodes, restart
                                            (out_en falls, pfd_rst and osc_en follow 3 and   after the shortest standby
                                            4 ns later, osc_en low for 2 ns), restart
therm      snapshot of the standby run      one leg up (16 to 17), one leg down 3 ns later,  pulses
           before the ramped leg            both at once
band_up    the same snapshot                band 0111 to 1000, divider release 1 ns later,   pulses
                                            at four phases of the ring
band_down  snapshot at the end of the       band 1000 to 0111, divider release 1 ns later,   pulses
           first band_up run                at four phases of the ring
latched    outputs of each stage equal,     shortest standby and its restart                 restart
           stages 1 and 3 at 0 V, 2 and 4
           at half the supply, osc_en high
=========  ===============================  ===============================================  ==========================

The controller opens the outputs only at the first Locked, after which the
band is fixed and every leg ramps over about 1 µs. The therm, band_up and
band_down runs therefore hold out_en high themselves, so that steps which
the controller makes behind a closed gate reach clki and clkq. The band
steps change the period by about 8% within one cycle, so the pulse that
they cut short depends on where in the cycle they land. Each band step is
therefore run four times, with the step placed 0, 1/8, 1/2 and 5/8 of a
period later in the ring's cycle, and with clkq a quarter period after
clki the outputs see the step at every eighth of a period.

A run that starts from a snapshot takes every node voltage of the earlier
run at that time as .ic, except the bench's lines and drivers and the first
inverter of the tail's ramp chain (rampb), which the operating point solves
again for the new run's lines. This saves the 6 to 8 ns that the
converters' input bias needs after a cold start. The standby run cannot
save it, so its outputs reopen 6 ns after the restart, where the controller
opens them 84 ns after it. The later inverters of the ramp chain keep their
snapshot levels until the run starts, so a run that starts with ramp low
from a snapshot taken with ramp high (therm and band_up) sees the ramp
switches change at its first step.
The divider nodes are held only where the run starts with pfd_rst at its
level in the snapshot (the therm run). The band runs start in reset, which
sets the dividers, and the operating point solves them. A running divider
left to the operating point has its clocks frozen mid-cycle and its dynamic
nodes on the 1 GΩ shunt alone, and there gmin and source stepping failed
at ss with doubled wire loads.

A pulse is measured at half the supply, from one edge to the next, and an
edge counts once the output has gone on to the far tenth of the supply. The
pulse is divided by the mean of the two periods around it (edge j-1 to
j+1, and edge j to j+2). A low span longer than three median periods is the
gated output, and a pulse next to it is judged against its other period
alone. A swing that leaves one rail and returns without reaching the other
is a partial pulse, and any partial pulse sets min_pulse_pct to 0. The
figure is the narrowest high or low pulse at clki and clkq over every run
that judges pulses.

A restart is timed at the I tap, from the osc_en edge at the oscillator to
the first rising edge from which every period stays within 2% of the
settled period (the median of the last four periods in the window), and at
least six periods must follow it. The window ends at the osc_en fall or
the end of the run, or earlier at the first change of band, legs or ramp
after the osc_en edge, so the settled period is the one at the codes that
the ring restarted with. The discharged restart is judged up to the Locked
edge, 6 ns after osc_en, and the other two restarts up to the end of their
runs. After a standby the controller waits 20 ns before it releases the
PFD and divider (Section 2.3 of the controller datasheet), and the model's
relock time counts that wait as the ring's restart, so every restart must
settle within 20 ns (project row ring_restart). The model's ring itself
starts restart_ns after osc_en (0.68, 1.01 and 0.39 ns at tt, ss and ff,
Section 6 of the model datasheet), a delay fitted to the start from hold
rather than a settling time. A restart that does not settle within its
window, or an ngspice run that stops, fails the bench.

The figures below come from the steps bench at commit ebf8774
(`signoff sim signoff/devon_quad.toml steps --corner X`, one run at each
corner), on the schematic netlists, with ngspice at a 3 ps step. Every run
starts with 16 legs and vctrl at vmid, and with band 7 except the band_down
runs, which start at band 8.

===================================================  =========  =========  =========  ==================
Figure                                               tt         ss         ff         Specification
===================================================  =========  =========  =========  ==================
standby_pulse_pct (exit, ramped leg, entry)          48.96      48.45      49.25
therm_pulse_pct (legs at once)                       49.05      48.73      49.34
band_up_pulse_pct (0111 to 1000, four phases)        48.16      47.84      48.47
band_down_pulse_pct (1000 to 0111, four phases)      47.46      47.01      48.12
min_pulse_pct                                        47.46      47.01      48.12      at least 45
partial pulses                                       0          0          0
restart_discharged_ns                                1.271      1.692      0.926
restart_short_ns                                     1.046      1.130      0.864
restart_latched_ns                                   1.049      1.133      0.864
restart_ns (slowest)                                 1.271      1.692      0.926      at most 20
ring frequency after the restart (GHz)               3.69       3.13       4.07
CPU, all eleven runs (s)                             388        368        444
===================================================  =========  =========  =========  ==================

The cell of commit ebf8774 opens the tail's ramp bypass before it cuts the
booster, so the tail current no longer steps down when ramp rises at
Locked (design failure note "Tail current step at the ramp rise"). The
same bench on the cell of commit 21a12d9 (an export of that commit, same
command) gave min_pulse_pct of 47.48, 47.07 and 48.00 at tt, ss and ff,
standby_pulse_pct of 49.00, 48.46 and 49.15 and restarts within 0.003 ns of
the table. min_pulse_pct is therefore 0.02 and 0.06 points lower at tt and
ss and 0.12 higher at ff. Without the step the ring runs faster from the
Locked edge on, so the snapshot before the ramped leg holds it at another
phase, and every band pulse at tt and ss comes about 10 ps earlier in its
run, which moves the worst of the four phases. At tt the narrowest standby
pulse is the last one before the outputs close at the standby entry, and
the period after it now stretches by 1.75% where it stretched by 1.40%
(periods of the I tap in the saved standby run, against the median of the
2 ns before the entry), since the tail current dips deeper when ramp falls.
The CPU times are those of a machine shared with other runs.

The ring frequency after the restart is that of the discharged restart,
at band 7 and 16 legs. The ramp release at the standby entry stretches the
ring's periods because the boost gates gbn and gbp are held at the rails
while ramp is high and share their charge with nsum and tsum when it
falls. In the CI run of commit efc04c7 one period was stretched by 2.20% at
ff, 1.65% at tt and 1.41% at ss. The discharged restart's window then ran on
past that edge to the osc_en fall, and at ff the bench read the stretch as
settling at 12.22 ns (design failure note on the discharged restart read
through the ramp release), until commit 162df8a ended the window at the
first code change. The outputs are gated at the same edge, since ramp and
out_en are one controller signal, and the standby run judges them across
it. The band
runs are placed in the ring's cycle with the period of the discharged
restart, which is now the period at 16 legs, and their figures moved by up
to 0.05 points.

The leg and band runs end 0.7 ns after their last change, which still
judges the pulse in progress and the next one against both their periods
with the ring down to 2.2 GHz. The first band_up run ends 1.5 ns after its
release, because every band_down run starts from its last point. With
these ends (commit bdc49ca, signoff sim of the steps bench at tt, ss and ff)
every figure of the CI run of commit efc04c7 was unchanged, and the bench
took 158.8, 157.8 and 167.6 s of CPU at tt, ss and ff against 177.8 s at tt
for the commit before.

Every narrowest pulse is a low pulse. Before any step the outputs sit at
about 51% high (a low pulse of 49.0% at tt and 48.7% at ss). A band step
shortens the low pulse in progress, or the next one, against the mean of
the old and new periods, by up to 1.5 points at tt and 1.6 at ss, and the
phase of the step moves the figure by up to 1.5 points. The leg steps move
the period by less than 1% and cost less than 0.1 point. In the standby
run the narrowest pulse is the first low pulse after the outputs reopen,
where the converters' input bias is still settling. The shortest standby
gates the outputs before the ring stops, with the rest of the ramped leg
switched in by the ramp bypass at the same edge, and leaves no partial
pulse.

Two band runs at tt, each with the step at one phase, were repeated
outside signoff. band_up at a 2 ps step gave 48.72% against 48.70% at
3 ps, and band_down at a 4 ps step gave 47.66% against 47.64%. A 4 ps step
stops the standby run at ff with "Timestep too small", so every corner runs
at 3 ps. The bench replays every line of a code with no skew between them,
so the make-before-break of the band segments is seen only as the segment
drivers make it. Of a ramped leg the bench runs the first 3 ns and the
standby entry that cuts it short, and a whole ramp of about 1 µs was not
run. The runs have no mismatch.

7. Limitations
--------------

The converter's input bias settles over about 3 ns from a cold start, so
out should stay gated for at least that long after the ring starts. With
the ring stopped the inputs sit at the inverters' trip points and draw
static current. The converter's summed edge shift is above the quadrature
budget of 0.6° for one converter (0.62° at tt and 0.87° at ss for the
rising edge), and the ff figure was not run because its operating point
does not converge. At ff and the loop's 6 ps step the transient stops at one
of the first out edges after the gate opens, because every converter edge
there ends within one step, so d2c_gate_tb runs ff at 3 ps and the gate at
ff is not shown at the loop's step. The PFD reset pulse sits within 1 ps of both ends of
its 30 to 60 ps budget at ss and ff. The lock window follows gate delay
and spreads from ±75 ps at ff to ±145 ps at ss.

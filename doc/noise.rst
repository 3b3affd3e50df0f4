.. ----------------------------------------------------------------------------
.. noise.rst: random jitter estimate from device noise
.. ----------------------------------------------------------------------------

Random jitter
=============

1. Design
---------

ngspice has no periodic noise analysis and its devices are silent in
transient, so the random jitter of devon-quad is an estimate from simulated
sensitivities and device noise. model/noise_budget.py makes it at one corner
from the schematic netlists. The oscillator's timing sensitivity is measured
with charge kicks in one transient, each device's noise comes from .noise with
the circuit held at bias points of the cycle, and the loop's transfer
functions shape every source before L(f) is integrated from 100 kHz to
200 MHz at 3.2 GHz.

1.1 Timing sensitivity
~~~~~~~~~~~~~~~~~~~~~~

The kick run holds the body of vco at top level with bias_cgm, the four
converters, the first divider on the I tap and the output loads of the ring
bench, at the band and thermometer codes nearest 3.2 GHz at the corner. The
three dummy dividers are left out, because they load only converter taps,
two inverters away from the ring. The fast input of the tail is tied low
and ref_en high.

The kicks are timed from the ring's own period at those codes. The same
circuit first runs without kicks to twelve cycles past 5 ns, and the period
is the median spacing of its differential p1 and n1 rising crossings after
5 ns. Twenty kicks of charge are then placed from the first of those
crossings, each a 4 ps triangle in a new cycle, in the order p1, p1, vtop
repeated. Kick k sits at the phase k·0.618 (modulo 1) of the measured
period, or at an eighth of that for vtop, so the fourteen kicks on p1 leave
at most 0.11 of the cycle empty. Because the kick run repeats the free run
up to the first kick, the phases found in the kick run match the planned
ones to within the ring's drift and the shifts of the earlier kicks
(Section 8). The budget stops when the kicks on p1 leave more than 0.25 of
the cycle empty. Before commit 5ea55c3 the kicks were timed from 1/f_out,
and a ring 1.4% fast bunched them into less than half of its cycle (failure
note "Kick phases bunched at ff_rc_high").

A kick on p1 carries 0.3 fC and is followed by at least two cycles, one of
which settles. A kick on vtop carries 1 fC and is followed by at least 3.5
cycles, two of which settle. The shift of each kick comes from a fit of the
differential p1 and n1 crossings within three periods on either side of it,
with a local period, because the ring's period drifts by about 0.1% over
the run (failure note "Ring period drift spoiled the kick shifts").

The sensitivity h (s/C) is the shift per unit charge, a later edge counting
positive. Every other ring output takes the p1 curve delayed by its own lag
behind p1, read from the same run. The vtop curve is taken to repeat every
eighth of a period, and its six kicks are folded into that interval.

1.2 Ring devices
~~~~~~~~~~~~~~~~

Sixteen copies of the four ring stages are held at the node voltages of
sixteen equally spaced instants of one clean cycle, and one .noise run
(sparse solver) gives every device's flicker coefficient (from 1 kHz) and
white density (from 1 GHz). A device whose channel runs from node a to node
b sees the sensitivity h_b - h_a at each instant, so a PMOS sees the
difference between vtop and its drain. Its white noise enters the timing
rate as the mean of (h_b - h_a)² S_w over the cycle, and its flicker as the
square of the mean of (h_b - h_a) √K. The output of the .noise run is the
current into the held vtop and vss, so a device must have exactly one
terminal on those two nets or the script stops, because its noise would
otherwise not be seen.

The same code (held_rate in model/noise_budget.py) serves any cell held at
bias points, and the known-answer test of Section 3 runs through it.

1.3 Steady sources
~~~~~~~~~~~~~~~~~~

The sources below are taken with their whole .noise spectrum at ten points a
decade, because the ramp resistor's noise is neither flicker nor white
(failure note "Ramp resistor noise missed by a flicker and white split").
The tail is held in the locked state, with the bypass of its pbf filter open
(fast low) and its local reference on (ref_en high). The kick run ties fast
and ref_en the same way.

===================  ==========================================  =================================
Source               Circuit held for .noise                     Path to the output
===================  ==========================================  =================================
tail                 ring_tail with ramp high, fast low,         current into vtop, through the
                     ref_en high, vtop at its mean, vctrl at     vtop sensitivity, loop high-pass
                     0.475 vdd
bias                 bias_cgm driving the same ring_tail         same as tail
integral pump        cp_int, up and dn on, vctrl at 0.475 vdd,   current into vctrl for the pulse
                     own bias_cgm                                share of each cycle, integral path
proportional pump    cp_prop, up and dn on, iprop at the tail's  current into iprop for the pulse
                     operating point, own bias_cgm               share, proportional path
===================  ==========================================  =================================

A steady current noise S(f) enters the timing rate as the mean of h
squared times S(f), and the ripple of h folds the white level down. A pump
conducts for the pulse share d of each reference cycle (the up and dn pulse
width at lock times f_ref), which gives d² S(f) plus (d - d²) times the white
level. It is referred to the detector input as a timing error through the
pump's own current I at that pump code, S / (I f_ref)², with I measured in
the same deck with up alone on.

1.4 Clock path edges
~~~~~~~~~~~~~~~~~~~~

The converters and the first divider are taken from the kick run. The two
static dividers and the PFD run in a second transient of 7.5 ns with the
pll_core divider inverter, a 1.6 GHz clock through 1 kΩ and two inverters,
the reference made from the feedback through two inverters so that the
detector is at lock, and the pump switch gates as loads. For every node on
an edge path the cell is held at the voltages of the instant that node
crosses mid-swing, and .noise gives the current noise into the node. The
node's white noise charge over half its swing time, over the current that
drives the node, is the edge's jitter:

    σ² = S_w · t_half / (2 I²),    flicker S_x(f) = (t_half / I)² K / f

The paths are listed below, and the jitter of their nodes adds in power.

============  ===================================================  ==============  =========
Source        Path nodes                                           Edge rate       Shaping
============  ===================================================  ==============  =========
converters    s1a, s2a, outb, out of the I converter               f_out           none
converters    s1b, s2b, tap of the I converter                     f_ref           low-pass
divider       n2, st3, q of div2_tspc                              f_ref           low-pass
divider       divider inverter, then clkb, s1, q, qb and           f_ref           low-pass
              clkb, s1, q of the two div2_static
pfd           yu, tu, up and yd, td, dn                            f_ref           low-pass
============  ===================================================  ==============  =========

1.5 Loop and integration
~~~~~~~~~~~~~~~~~~~~~~~~

The gains are those that the model bench fits at the corner, at the codes of
its cold lock at 400 MHz. K_I is K_VV I_I / C_I with C_I = 2.5 pF times cfac,
the loop capacitor of pll_core, which the model bench passes as --ci. With
G(s) = (1/N)(K_P/s + K_I/s²) and H = G/(1+G), the oscillator's sources
(ring, tail, bias) are shaped by |1 - H|², the edges at the detector by
|H|², the integral pump by |G_I/(1+G)|² and the proportional pump by
|G_P/(1+G)|², where G_I and G_P are the two terms of G. The output
converter's own edges are not shaped. Every source is carried as a timing
PSD and turned into L(f) at the output frequency, so the ring's few percent
of frequency error at its codes does not enter. L(f) is integrated exactly
for a power law between the 101 tabulated offsets, and the jitter is
√(2∫L df) / (2π f_out).

2. Use
------

The script is called by the model bench with the gains it has fitted at the
corner. It prints one line per source in the form `source ring: 1.01 ps rms`
and the figures below, writes phase_noise.dat (L(f) by source),
sensitivity.dat and details.txt in the run folder, and exits non-zero when a
simulation aborts, an output file is missing or garbled, the ring runs
more than 8% from the output frequency in the free run, or the kicks on p1
leave too much of the cycle empty (Section 1.1). The model bench passes
jitter_ps and ring_fom_db on as its own figures.

=================  ==========================================================
Figure             Meaning
=================  ==========================================================
jitter_ps          integrated rms jitter, 100 kHz to 200 MHz (ps)
ring_fom_db        figure of merit of the ring's own white noise, with the
                   power into vtop (dB)
oscillator_fom_db  figure of merit of the ring, tail and bias white noise at
                   1 GHz offset, with the ring current times vdd (dB)
jitter_fom_db      10 log10 of the jitter squared (s²) times the loop power
                   (mW), printed only when --power is given
=================  ==========================================================

The oscillator figures of merit are L(Δf) (Δf/f_0)² P / 1 mW of the
free-running 1/f² line, before the loop shapes it. The model bench has no
loop power, so it prints no jitter_fom_db, and the column in Section 5 takes
the loop power of the closed-loop datasheet.

==================  ==========================================================
Option              Meaning
==================  ==========================================================
--dir               run folder
--header            corner header (model card, options, .temp, vdd, rfac, cfac)
--netlist           every cell as .subckt
--kp                K_P (Hz)
--ki                K_I (Hz/s), or --kvv, --ii and --ci in its place
--kvv, --ii, --ci   K_VV (Hz/V), I_I (A) and C_I (F), as the model bench passes
--power             loop power (mW), for jitter_fom_db
--n                 feedback division
--fout              output frequency (Hz)
--corner            tt, ss or ff, for the default codes (else $SIGNOFF_CORNER)
--band, --therm     codes of the kick run (tt 4 and 19, ss 7 and 20, ff 4 and 9)
--pump              pump code (2)
--plot              PNG of L(f) by source
==================  ==========================================================

3. Known-answer test
--------------------

The kick fit and the held-device noise are checked on an oscillator whose
answer is known in closed form, in tests/test_noise_budget.py. The circuit
(tests/cases/lc_tank.spice) is a 2 GHz tank of 100 fF and 63.326 nH with an
80 kΩ loss (Q = 100), kept oscillating by a noiseless limiter current
2.95 µA tanh(v / 40 mV). The limiter is odd and memoryless, so the amplitude
does not move the phase, and the loss resistor is the only noise. For
v = A sin(2π φ) a charge q on the capacitor moves the edges by
-q cos(2π φ) / (ω C A), and the resistor's 4kT/R gives a timing rate of
(4kT/R) / (2 (ω C A)²), so L(f) = kT / (R C² A² (2π f)²).

The test builds its kick deck with kicked_transient and kick_sources of
model/noise/decks.py, fits the shifts with sensitivities of
model/noise_budget.py, and holds the resistor at sixteen instants with
held_rate, the functions that the budget uses for the ring. Twenty kicks of
0.3 fC start at 100 ns, after the amplitude has settled. The tolerances and
the figures of the run on commit 855ecf2 are listed below. The whole test
takes about 2 s and fails when ngspice is missing.

==================================  ================  ===================
Check                               Tolerance         Result
==================================  ================  ===================
frequency against 1/(2π √(LC))      0.2%              -0.002%
amplitude against 4 I R / π         3%                -0.4% (0.2993 V)
sensitivity at each kick            3% of the peak    1.3% of the peak
white timing rate                   3%                -0.5%
L(f) at 10 kHz to 1 GHz             3%                -0.5%
==================================  ================  ===================

The sensitivity error is of the order of 1/Q and of the limiter's
transconductance against ω C, both about 1% here.

The same file checks the kick timing on sampled sine waves for p1 and n1 at
3.245, 3.181 and 3.2 GHz. The period and first edge that the budget reads
from them give kick phases within 0.001 of a cycle of the planned ones,
leaving less than 0.12 of the cycle empty. Kicks timed from 1/f_out on the
3.245 GHz wave leave more than 0.25 of it empty, as at ff_rc_high.

4. The ring against the inverter ring bound
-------------------------------------------

At tt the ring's own white noise gives -90.6 dBc/Hz at 1 MHz from 3.2 GHz
with 0.163 mW into vtop, a figure of merit of -168.6 dB. A CMOS inverter
ring driven from a supply reaches -165.2 dB at best at 300 K (A. A. Abidi,
"Phase Noise and Jitter in CMOS Ring Oscillators", IEEE JSSC, 2006). The
estimate was taken apart to find the gap, on the model bench's run at tt of
commit f452d73 with the earlier tail (jitter_ps 6.571, against 6.577 in the
CI run of commit 5c28fbd, with the same ring and codes).

=====================================================  ===========  ============
Case                                                   white rate   figure of
                                                       (1/Hz)       merit (dB)
=====================================================  ===========  ============
as estimated, 16 bias points, 14 kicks on p1           1.703e-16    -168.56
64 bias points                                         1.739e-16    -168.47
60 kicks on p1 and 64 bias points                      1.820e-16    -168.28
vtop taken as a stiff supply (h_vtop = 0)              6.533e-16    -162.73
=====================================================  ===========  ============

The sampling of the cycle and of the sensitivity moves the figure by 0.3 dB
at most. The vtop sensitivity moves it by 5.8 dB. A PMOS noise current
takes charge from vtop and puts it on its drain, so it sees h_drain - h_vtop.
Because the ring is fed from the tail's current and vtop holds no
decoupling, h_vtop (-1265 s/C, flat over the cycle) is close to the drain's
sensitivity while the PMOS charges it, and the charging noise cancels. In
the inverter ring of the bound the supply is stiff, so every charging
device's noise reaches its node. Held to a stiff vtop, this ring gives
-162.7 dB, 2.5 dB short of the bound, so the bound holds for the ring as a
voltage-fed oscillator.

The charging current's noise is therefore the tail's, and the figure to set
against the bound is that of the ring, the tail and the bias together. With
their white noise at 1 GHz offset and the ring current times vdd, the
oscillator figure of merit (oscillator_fom_db) is -158.9 dB at tt with the
new tail (Section 5.1), well short of the bound. The ring term itself is right as it
stands. The script now prints both figures, and ring_fom_db keeps its
meaning as the share of the ring's own devices.

A direct check of the kick sensitivity on the ring was run with
model/noise/direct.py: a seeded white current of 4e-22 A²/Hz (2 ps samples)
was injected into p1 of the kick run's circuit for 200 cycles, and the
variance of the cycle-to-cycle period difference was set against the one
that the kick sensitivity of the same budget folder predicts. On the run at
tt with the earlier tail the period jitter was 239 fs against 274 fs
predicted, a variance ratio of 0.76 with a statistical spread of about 12%.
The kicks do not underestimate the ring's response to noise on its nodes,
and if anything they overstate it by up to 1.2 dB.

The kit's BSIM-CMG cards set no noise parameter, so the channel noise is the
model's default. A .noise sweep of single devices of the ring's size
(l = 80 nm, 128 and 192 fins, tt card, 25 °C, 0.38 V across the channel,
gate at 0.1 to 0.38 V) gives 0.39 to 0.93 times the shot noise 2qI from
strong to weak inversion, a γ of 0.42 to 0.64 against gm. A channel in weak
inversion carries at least 2qI, so the model's noise is low by up to 1 dB
there, and more where short-channel excess noise applies. Every device term
of the budget shares this, the ring's among them.

5. Results
----------

.. noise-table begin

The tables below are written by tools/noise_table.py from the model and loop
benches of the CI run of commit 402de99, on the schematic netlists. Each
corner uses its own fitted gains and C_I.

=============================  =========  =========  =========
Contribution (ps rms)          tt         ss         ff
=============================  =========  =========  =========
ring                           0.956      0.964      0.948
tail                           2.118      1.722      2.573
bias                           0.041      0.025      0.122
integral pump                  0.176      0.102      0.098
proportional pump              0.322      0.304      0.241
divider                        0.100      0.183      0.060
pfd                            0.188      0.323      0.125
converters                     0.072      0.119      0.053
total (jitter_ps)              2.363      2.037      2.761
=============================  =========  =========  =========

The same runs are set against the budget of the plan below, with the
contributions of each group added in power.

=============================  ==========  =========  =========  =========
Group (ps rms)                 Budget      tt         ss         ff
=============================  ==========  =========  =========  =========
tail and bias                  1.5         2.118      1.722      2.576
ring                           1.0 to 1.5  0.956      0.964      0.948
pumps                          0.5         0.367      0.321      0.260
clock path                     0.3         0.225      0.390      0.148
total                          2.5         2.363      2.037      2.761
=============================  ==========  =========  =========  =========

The jitter figure of merit takes the loop power of the ten locked cycles
on transistors from the loop bench of the same run.

=============================  =========  =========  =========
Figure                         tt         ss         ff
=============================  =========  =========  =========
jitter (ps rms)                2.363      2.037      2.761
loop power (mW)                0.977      0.913      0.985
figure of merit (dB)           -232.6     -234.2     -231.2
=============================  =========  =========  =========

.. noise-table end

The total meets the specification's 4 ps and the 3 ps stretch row at every
corner, and ff is the worst corner. It misses the plan's 2.5 ps at ff. The
tail misses its own 1.5 ps at every corner and the clock path its 0.3 ps at
ss, while the ring stays near its 1.0 ps. The tail's noise at vtop is white
over most of the band. In the runs of commit 43ef888 (Section 5.1), at tt it
is 9.2e-22 A²/Hz at 1 MHz, of which the 1 MΩ ramp resistor gives 32%,
and 4.6e-22 A²/Hz at 1 GHz, spread over the sum and sink mirrors (Nnsg,
Npsum, Nnbase, Nndia, Npsg and Npref, from 21% down to 8%). At ff the ramp
resistor gives 40% at 1 MHz and the pbf filter resistor 15% (failure note
"Tail noise over the plan's budget"). The phase noise by source at tt is
drawn in doc/plots/phase_noise.png, from the model bench at tt in the CI
run of commit 402de99 (2.36 ps in total).

5.1 Conditions and figures of merit
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The conditions and intermediate figures of the noise budget are given below
for the model bench at tt, ss and ff on commit 43ef888, with the ring_tail of
commit 84feee6 (reference of 32 fins on the filtered pbf, 1 MΩ and 1.5 pF leg
ramp) and the tail's ring decks at a 10 GΩ shunt (commit bada1e3), on the
schematic netlists. The model bench log of every run prints the same figures.

=============================================  ==========  ==========  ==========
Figure                                         tt          ss          ff
=============================================  ==========  ==========  ==========
K_P (MHz)                                      353.3       394.2       353.9
K_I (10^15 Hz/s)                               3.007       1.549       4.654
C_I (pF)                                       2.5         3.0         2.0
f_n (MHz), damping                             3.09, 1.14  2.21, 1.77  3.84, 0.92
band, thermometer, pump code                   4, 19, 2    7, 20, 4    4, 10, 1
ring frequency in the kick run (GHz)           3.186       3.198       3.220
kick fit residual (fs rms)                     1.5         3.4         4.0
vtop (V)                                       0.381       0.397       0.372
ring current from the tail (µA)                426         471         426
mean vtop sensitivity (s/C)                    -1266       -997        -1330
ring L(1 MHz), own white noise (dBc/Hz)        -91.4       -90.7       -91.3
ring_fom_db (power into vtop)                  -169.4      -168.1      -169.4
inverter ring bound at the temperature (dB)    -165.2      -164.0      -166.3
oscillator_fom_db                              -158.9      -159.7      -157.5
CPU time of the budget (min)                   2.3         1.9         2.3
=============================================  ==========  ==========  ==========

5.2 Earlier figures
~~~~~~~~~~~~~~~~~~~

With the earlier ring_tail the CI run of commit 5c28fbd gave 6.58, 4.50 and
10.02 ps at tt, ss and ff, with the tail and its bias at 4.5 to 10 ps. The
first model bench runs with the new tail, on commits 36f8903 and 855ecf2,
gave 2.420, 2.730 and 2.423 ps. At ss the ring term was 2.00 ps there,
because the first kick fell inside the ring's start (failure note "First
kick inside the ring's start at ss"). Those runs also held the kick run and
the tail's block decks at a 1 GΩ shunt, which ran the ring 3% fast at its
codes (failure note "Kick run shunt pulled the reference filter").

5.3 Kicks timed from the measured period
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model bench was run at tt, ss and ff with the kicks timed from the
ring's measured period (Section 1.1), one corner at a time with
``signoff sim signoff/devon_quad.toml model --corner CORNER`` on commit
5ea55c3, on the schematic netlists. This tree carries the tail reference of
37 fins with a 185-fin diode, where the CI run of commit e24442b had 32
fins, so every difference in the table below holds both changes. The bench
printed jitter and jitter_stretch as met at all three corners.

=====================================  ========  ========  ========  ========  ========  ========
Figure                                 tt        tt, CI    ss        ss, CI    ff        ff, CI
=====================================  ========  ========  ========  ========  ========  ========
jitter_ps                              2.394     2.422     2.022     1.979     2.703     2.721
ring (ps rms)                          0.972     0.988     0.965     0.834     0.951     0.946
tail (ps rms)                          2.145     2.169     1.702     1.721     2.507     2.528
ring_fom_db                            -168.58   -168.41   -167.45   -168.72   -168.85   -168.88
ring frequency in the kick run (GHz)   3.177     3.179     3.193     3.196     3.206     3.207
largest gap between p1 kicks (cycles)  0.103     0.193     0.101     0.152     0.103     0.122
CPU time of the budget (s)             187       90        183       84        138       98
CPU time of the model bench (s)        642       428       636       416       689       525
=====================================  ========  ========  ========  ========  ========  ========

To separate the two changes at ss, the budget of commit 81943bc, with its
kicks timed from 1/f_out, was run on its own with the netlist, header,
gains and codes of the ss run above. It gave 1.995 ps with a ring term of
0.906 ps (ring_fom_db -168.0, largest gap 0.126). The kick timing therefore
raises the ring term at ss by 0.06 ps, and the tail reference accounts for
the rest of the rise from 0.834 ps. Two sets of fourteen kick phases moved
ring_fom_db by 0.55 dB there, more than the 0.3 dB that the sampling tests
of Section 4 found at tt.

The free run took 43 s of CPU at tt when its deck was run again alone, and
it holds about a third of the kick run's time points. The rest of the
rise in the budget's CPU time over the CI run was not traced. These runs shared the machine with other simulations, and the
earlier budget took 98 s on the same ss inputs.

6. Crossings
------------

The budget was run at the seven crossings of the specification's ranges
(Corner crossings, Section 1) through the model bench, with
``python3 tools/crossings.py --bench model --jobs 4`` on commit 4e4ed90, on
the schematic netlists (d49765b1dcb5) with the tail reference of 37 fins.
The tool writes the crossing's own header, and the model bench fits its
gains and C_I and runs its cold lock at the crossing, so the budget takes
the codes of that lock at 400 MHz.

At ss_cold_high and ff_rc_high the model bench stopped in its detector
deck in that run, before the budget (failure note "Detector deck stops at
two crossings"). Once the deck was mended, those two crossings were run
again with ``python3 tools/crossings.py --bench model --crossing
ss_cold_high --crossing ff_rc_high --jobs 2`` on commit 5be3d34, on the
same netlists. The contributions are listed below.

=============================  ==========  ==========  ==========  ==========  ==========  ==========  ==========
Contribution (ps rms)          ss cold lo  ss cold hi  ff hot lo   ss rc 0.8   ff rc 1.2   tt rc 0.8   tt rc 1.2
=============================  ==========  ==========  ==========  ==========  ==========  ==========  ==========
ring                           0.806       0.884       1.020       0.945       0.962       0.917       0.955
tail                           2.371       2.455       1.917       1.372       3.378       1.594       2.453
bias                           0.043       0.061       0.038       0.018       0.101       0.033       0.042
integral pump                  0.193       0.179       0.155       0.087       0.287       0.112       0.293
proportional pump              0.413       0.345       0.324       0.154       0.853       0.190       0.589
divider                        0.115       0.091       0.122       0.175       0.061       0.106       0.103
pfd                            0.172       0.156       0.248       0.321       0.122       0.191       0.186
converters                     0.067       0.058       0.114       0.128       0.047       0.078       0.071
total (jitter_ps)              2.5547      2.6457      2.2219      1.7198      3.6295      1.8671      2.7228
=============================  ==========  ==========  ==========  ==========  ==========  ==========  ==========

Every crossing meets the specification's 4 ps. ff_rc_high misses the 3 ps
stretch row with 3.63 ps. Its tail term alone is 3.38 ps, and its loop is
the slowest of the crossings (pump code 1, C_I of 3.0 pF, f_n of 1.80 MHz).
ss_cold_low, ss_cold_high, ff_rc_high and tt_rc_high miss the plan's 2.5
ps. The ring term is 0.81 to 1.02 ps at every crossing, and the kicks on p1
leave at most 0.106 of the cycle empty.

The conditions and intermediate figures of the same runs are given below.
The CPU times are those of the whole model bench and of the budget within
it.

===========================================  ==========  ==========  ==========  ==========  ==========  ==========  ==========
Figure                                       ss cold lo  ss cold hi  ff hot lo   ss rc 0.8   ff rc 1.2   tt rc 0.8   tt rc 1.2
===========================================  ==========  ==========  ==========  ==========  ==========  ==========  ==========
band, thermometer, pump code                 5, 15, 2    4, 12, 1    6, 15, 3    5, 20, 5    8, 13, 1    3, 28, 3    6, 17, 2
K_P (MHz)                                    429.5       353.7       379.2       401.7       329.7       390.1       364.3
K_I (10^15 Hz/s)                             3.693       2.974       2.933       4.551       1.018       5.096       2.390
C_I (pF)                                     2.5         2.5         2.5         2.0         3.0         2.0         3.0
f_n (MHz)                                    3.42        3.07        3.05        3.80        1.80        4.02        2.75
damping                                      1.25        1.15        1.24        1.05        1.83        0.97        1.32
ring frequency in the kick run (GHz)         3.199       3.214       3.219       3.198       3.244       3.187       3.180
kick fit residual (fs rms)                   2.1         1.9         0.9         0.6         3.1         1.6         2.3
largest gap between p1 kicks (cycles)        0.106       0.106       0.099       0.100       0.104       0.103       0.103
mean p1 sensitivity (s/C)                    -792        -797        -458        -512        -654        -645        -648
ring_fom_db                                  -169.7      -169.7      -167.1      -167.6      -169.0      -168.6      -168.6
oscillator_fom_db                            -158.2      -158.3      -158.3      -160.9      -155.5      -160.5      -157.6
CPU time of the model bench (s)              784         728         692         499         919         615         566
CPU time of the budget (s)                   139         145         140         121         133         166         151
===========================================  ==========  ==========  ==========  ==========  ==========  ==========  ==========

At ss_cold_high and ff_rc_high the CPU time includes the detector deck
that stopped before its mended run. The drift deck stopped at ss_rc_low
(initial time point, node xbias.enb) and at ss_cold_high ("timestep too
small" at 1.82 ns, node xbias.pg), so those two runs have no drift and no
temperature sweep. Neither affects the budget.

The totals also depend on the pump code at which the model's cold lock
settles. In a run on commit 63243f3 a change in the fifth digit of the ring
fit at tt_rc_high moved the cold lock at 400 MHz from pump code 2 to 1, and
the budget gave 3.110 ps there in place of 2.735 ps. The present run locked
tt_rc_high at code 2 again and gives 2.723 ps.

The run on commit eee71b2, with the kicks timed from 1/f_out and the 32-fin
reference, gave 2.616, 2.693, 2.251, 1.665, 3.903, 1.896 and 2.735 ps in
the order of the table.

6.1 Kick phases at ff_rc_high
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At ff_rc_high the ring runs 1.4% fast at its codes. To show the effect of
the kick timing alone, the budgets of commits 81943bc and 5ea55c3 were run
on the same inputs, before the detector deck was mended (the ff_rc_high
header and netlist of the first crossings run above, with the gains and
codes of commit eee71b2, which match the codes of the run on commit
5be3d34). Their figures are listed below.

=====================================  ===============  ===============
Figure                                 from 1/f_out     from the ring
=====================================  ===============  ===============
ring frequency in the kick run (GHz)   3.244            3.244
kicks on p1 (phase range, cycles)      0.39 to 0.83     0.01 to 0.92
largest gap between p1 kicks (cycles)  0.560            0.104
mean p1 sensitivity (s/C)              +85              -654
ring_fom_db                            -165.7           -169.0
ring (ps rms)                          1.403            0.958
total (jitter_ps)                      3.752            3.639
CPU time of the budget (s)             111              157
=====================================  ===============  ===============

Timed from 1/f_out, the kicks on p1 bunched into less than half of the
cycle, and the mean p1 sensitivity came out positive where every other run
gives -458 to -797 s/C. Timed from the ring, they cover the cycle as at the
other crossings, and the ring term falls to 0.96 ps, in line with the CI
corners. The total at ff_rc_high still misses 3 ps, because of its tail and
proportional pump terms.

7. Design changes for noise
---------------------------

The first runs of this estimate, with the earlier ring_tail, gave 6.88, 4.37
and 11.06 ps at tt, ss and ff. The whole ring current
was copied from a 20 µA local reference on pbias, so the noise of the bias
cell (Nf1 and the core), of the reference's diode and of Npref reached vtop
with a current gain of more than ten, and the 10 MΩ ramp resistor gave about
half of the tail's noise at 1 MHz at tt. The changes were tried in the order
below, each on top of the one before, and each attempt is one run of the
budget (model/noise_budget.py, outside signoff) at tt, ss and ff with the
typical corner's gains at every corner (K_P 328 MHz, K_I from 187 MHz/V,
41 µA and 2 pF). These runs were recorded with commit eb0bf25, and attempt 5
is the ring_tail of commit 039cea2.

1. A 10 MΩ and 2 pF low-pass on Npref's gate, with no start-up bypass.
2. The local reference raised to 160 µA (Npref of 32 fins, a diode of 80 fins),
   the diode, sinks and legs at l=160n and 2 µA a fin, the enable switch
   removed so that Nnoff took the reference current in standby, and the ramp
   filter at 1 MΩ and 1 pF with a 96-fin bypass gate.
3. The booster of eight sum mirrors with switched gates while ramp is low,
   and the 2 µs bypass of the pbias filter after en rises.
4. The enable switch restored as a transmission gate of 64 fins a side.
5. The diode, sinks and legs at 1 µA a fin (l=160n) and the base sink at
   149 µA.

The totals and outcomes of the attempts are listed below.

=========  =======  =======  =======  ==========================================
Attempt    tt       ss       ff       Outcome
=========  =======  =======  =======  ==========================================
earlier    6.876    4.366    11.065   misses 4 ps at tt and ff
1          4.487    3.628    5.649    bias removed, tail still 4.3 ps at tt
2          25.53    16.70    16.71    run invalid, kick fit residual 0.7 to
                                      1.2 ps, leg step 5.5 ns with ramp low
3          2.203    2.206    2.602    met, drift deck lost its -40 °C point
4          2.187    2.077    2.577    met, 4.0 GHz drift 5.15% against 4.81%
5          2.254    2.240    2.647    met, drift 3.45% and 4.82%
=========  =======  =======  =======  ==========================================

In attempt 2 the 1 pF ramp capacitor behind the sum diode took several ns to
charge after en rose, so the ring's frequency drifted during the kick run and
the ring figure is not an estimate (failure note "Ramp capacitor starved the
leg sum"). The booster of attempt 3 cleared it. The standby dump of the
reference current (attempts 2 and 3) made the drift deck's -40 °C operating
point fail (failure note "Standby operating point lost at -40 °C"), and
attempt 4's sinks at 2 µA a fin flattened the tail's temperature slope
(failure note "Sink density changed the fixed-code drift").

Attempt 5 met the ring bench at tt, ss and ff, but in a run of .ci/run on a
clean clone of commit 039cea2 the closed loop on transistors at tt did not
lock with it (first phase error -506.5 ps, 840 ps over the last ten
reference cycles). The plan then took the reference's filter out of the
start-up path with the fast and ref_en inputs (devon-quad architecture,
Section 7), and the ring_tail of commit 84feee6 follows it. Its figures are
those of Section 5.

8. Limitations
--------------

The estimate leaves out the reference clock's own noise, supply and
substrate noise, and the comparators, which act only at thermometer steps.
The ring's outputs other than p1 are assumed to share its sensitivity curve
shifted by their lag, and vtop's curve is assumed to repeat every eighth of a
period. The kick run leaves out the dummy dividers. Edge jitter uses one
crossing per node and the drive current at that crossing, not a sensitivity
measured on the clock path. The folding of steady noise by the ripple of the
sensitivity uses the white level at 1 GHz.

The device noise is that of the kit's BSIM-CMG cards, which set no noise
parameter, so the channel noise has no short-channel excess (Section 4).
The ring term holds only the ring's own devices, and the noise of the
current that charges the ring's nodes is in the tail term, so ring_fom_db
is not an oscillator's figure of merit and oscillator_fom_db is the one to
set against a bound. The direct check of Section 4 was run once, at tt with
the earlier tail and one seed. The kicks are timed from the median period
of twelve cycles of the free run. The ring's drift over the longer kick run
and the shifts that the earlier kicks cause move the later kicks from their
planned phases, by up to 0.034 of a cycle at tt. No layout is extracted.

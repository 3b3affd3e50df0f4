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
two inverters away from the ring. Twenty kicks of charge are placed, each a
4 ps triangle at a new phase of a new cycle, in the order p1, p1, vtop
repeated. A kick on p1 carries 0.3 fC and is followed by at least two
cycles, one of which settles. A kick on vtop carries 1 fC and is followed by
at least 3.5 cycles, two of which settle. The shift of each kick comes from
a fit of the differential p1 and n1 crossings within three periods on either
side of it, with a local period, because the ring's period drifts by about
0.1% over the run (failure note "Ring period drift spoiled the kick shifts").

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
b sees the sensitivity h_b - h_a at each instant. Its white noise enters the
timing rate as the mean of (h_b - h_a)² S_w over the cycle, and its flicker
as the square of the mean of (h_b - h_a) √K.

1.3 Steady sources
~~~~~~~~~~~~~~~~~~

The sources below are taken with their whole .noise spectrum at ten points a
decade, because the ramp resistor's noise is neither flicker nor white
(failure note "Ramp resistor noise missed by a flicker and white split").

===================  ==========================================  =================================
Source               Circuit held for .noise                     Path to the output
===================  ==========================================  =================================
tail                 ring_tail with ramp high, vtop at its       current into vtop, through the
                     mean, vctrl at 0.475 vdd                    vtop sensitivity, loop high-pass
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

With G(s) = (1/N)(K_P/s + K_I/s²) and H = G/(1+G), the oscillator's sources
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
corner. It prints `jitter_ps = X` as its only figure and one line per source
in the form `source ring: 1.01 ps rms`, writes phase_noise.dat (L(f) by
source), sensitivity.dat and details.txt in the run folder, and exits
non-zero when a simulation aborts, an output file is missing or garbled, or
the ring runs more than 8% from the output frequency.

==================  ==========================================================
Option              Meaning
==================  ==========================================================
--dir               run folder
--header            corner header (model card, options, .temp, vdd, rfac, cfac)
--netlist           every cell as .subckt
--kp                K_P (Hz)
--ki                K_I (Hz/s), or --kvv, --ii and --ci in its place
--n                 feedback division
--fout              output frequency (Hz)
--corner            tt, ss or ff, for the default codes (else $SIGNOFF_CORNER)
--band, --therm     codes of the kick run (tt 4 and 19, ss 7 and 20, ff 4 and 9)
--pump              pump code (2)
--plot              PNG of L(f) by source
==================  ==========================================================

3. Results
----------

The runs below used K_P = 328 MHz and K_I = K_VV I_I / C_I with 187 MHz/V,
41 µA and 2 pF, the typical corner's gains of the loop datasheet, at every
corner (f_n 3.48 MHz, damping 0.94, bandwidth 8.3 MHz), because the model
bench that fits the gains at each corner does not exist yet. Each column is
one run of `python3 model/noise_budget.py` in its own folder on the
schematic netlists of build/cells, with a header made for that corner. The
figures are estimates from simulated sensitivities and device noise.

=============================  =========  =========  =========
Contribution (ps rms)          tt         ss         ff
=============================  =========  =========  =========
ring                           1.010      1.462      1.059
tail                           4.448      3.206      5.765
bias                           5.126      2.498      9.379
integral pump                  0.197      0.259      0.119
proportional pump              0.310      0.435      0.196
divider                        0.100      0.179      0.062
pfd                            0.187      0.317      0.128
converters                     0.072      0.113      0.054
total (jitter_ps)              6.876      4.366      11.065
=============================  =========  =========  =========

The conditions and intermediate figures of the same runs are given below.

===========================================  =========  =========  =========
Figure                                       tt         ss         ff
===========================================  =========  =========  =========
band, thermometer                            4, 19      7, 20      4, 9
ring frequency in the kick run (GHz)         3.188      3.202      3.180
kick fit residual (fs rms)                   7.7        43         4.4
mean vtop sensitivity (s/C)                  -1265      -970       -1362
ring current from the tail (µA)              429        473        421
up and dn pulse width at lock (ps)           39.6, 44.5 56.0, 64.1 29.0, 32.2
pump currents, integral and prop. (µA)       41.0, 51.4 36.4, 45.7 44.3, 55.2
CPU time of the run (min)                    2.6        2.2        2.1
===========================================  =========  =========  =========

The mean vtop sensitivity at tt corresponds to 4.0 MHz per µA into vtop,
against 3.5 MHz/µA from the ring bench's 50 µA kick through a mirror gain of
about 1.9. The total misses the specification's 4 ps at tt and ff, and the
worst corner is ff. The tail and its bias set it: the whole ring current is
copied from the 20 µA local reference of ring_tail, so the noise of pbias
(the bias_cgm output filter device Nf1 and the bias core) and of that
reference's diode reaches vtop with a current gain of more than ten. The
10 MΩ ramp resistor gives about half of the tail's noise at 1 MHz at tt.
These sources sit near the loop's natural frequency, where the high-pass of
the loop does not suppress them. The ring's own devices give about 1 ps.
The phase noise by source at tt is drawn in doc/plots/phase_noise.png, from the model bench at tt of the CI run of commit 3dedc5d (6.58 ps in total).
The ramp resistor has since been raised to 12 MΩ for the leg ramp at ff
(Tracking window and leg ramp, Section 4.1), which took the model bench's
estimate at tt from 6.709 to 6.577 ps.

4. Design changes for noise
---------------------------

The first runs of this estimate, with the earlier ring_tail (run folders
/tmp/h4/tt, ss and ff), gave 6.88, 4.37 and 11.06 ps. The whole ring current
was copied from a 20 µA local reference on pbias, so the noise of the bias
cell (Nf1 and the core), of the reference's diode and of Npref reached vtop
with a current gain of more than ten, and the 10 MΩ ramp resistor gave about
half of the tail's noise at 1 MHz at tt. The changes were tried in the order
below, each on top of the one before, and each attempt is one run of the
budget at tt, ss and ff with the gains of Section 3.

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

=========  =======  =======  =======  ==================  ==========================================
Attempt    tt       ss       ff       Run folder          Outcome
=========  =======  =======  =======  ==================  ==========================================
earlier    6.876    4.366    11.065   /tmp/h4             misses 4 ps at tt and ff
1          4.487    3.628    5.649    /tmp/h7/attempt1    bias removed, tail still 4.3 ps at tt
2          25.53    16.70    16.71    /tmp/h7/attempt2    run invalid, kick fit residual 0.7 to
                                                          1.2 ps, leg step 5.5 ns with ramp low
3          2.203    2.206    2.602    /tmp/h7/attempt3    met, drift deck lost its -40 °C point
4          2.187    2.077    2.577    /tmp/h7/attempt4    met, 4.0 GHz drift 5.15% against 4.81%
5          2.254    2.240    2.647    /tmp/h7/attempt5    met, drift 3.45% and 4.82%
=========  =======  =======  =======  ==================  ==========================================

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
reference cycles, against 26.9 and 11.8 ps with the earlier tail in the same
loop bench). The cause has not been found yet. The new filter and bypass
nodes of the tail start from 0 V in the loop run, which starts with uic from
preset bias voltages, and that is the first thing to check. The product
therefore keeps the earlier ring_tail, whose figures are those of Section 3,
and the jitter row stays open.

5. Limitations
--------------

The estimate leaves out the reference clock's own noise, supply and
substrate noise, and the comparators, which act only at thermometer steps.
The ring's outputs other than p1 are assumed to share its sensitivity curve
shifted by their lag, and vtop's curve is assumed to repeat every eighth of a
period. The kick run leaves out the dummy dividers. Edge jitter uses one
crossing per node and the drive current at that crossing, not a sensitivity
measured on the clock path. The folding of steady noise by the ripple of the
sensitivity uses the white level at 1 GHz. The runs of Section 3 used the
typical corner's loop gains at ss and ff, so their loop shaping is not that
of those corners. No layout is extracted, and no run at the crossed corners
of the specification has been made.

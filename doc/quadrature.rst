.. ----------------------------------------------------------------------------
.. quadrature.rst: quadrature error under threshold mismatch
.. ----------------------------------------------------------------------------

Quadrature error
================

1. Design
---------

clki and clkq are the gated outputs of the converters on ring stages 1 and
3, which are two stage delays, a quarter of the period, apart. Every ring
node carries the same load, since stages 2 and 4 drive dummy converters and
the three taps other than the I tap drive dummy divider inputs. Without
mismatch the spacing is therefore 90 degrees, and the error comes from
threshold offsets in the ring stages, in the two output converters and, to
a lesser degree, in the tail and bias that set the ring current. The
converter's input inverters are self-biased through 400 kΩ, so most of
their own offset is taken out by their bias. No trim is applied.

The quadrature error is the mean spacing from a rising edge of clki to the
next rising edge of clkq, as a share of the clki period that begins at that
edge, less 90 degrees. Edges are taken at half the supply, by linear
interpolation between time points. The specification's limit is 3 degrees
at 3.2 GHz, on the worst of the fixed-seed mismatch run at every corner.

2. Testbench
------------

The quadrature bench (bench/quadrature) runs the oscillator netlist vco
with its bias_cgm, from the corner's model card, vdd, temperature, rfac and
cfac, on the schematic netlists of ring_stage, ring_tail, bias_cgm, d2c and
div2_tspc. The circuit and its loads are listed below.

=====================  =========================================================
Node or block          In the bench
=====================  =========================================================
band, therm            the corner's preset codes for 3.2 GHz (bench/loop/presets.csv)
vctrl                  a source through 2 kΩ, with 50 fF to ground
oen                    high from the start through 2 kΩ, so the output gate is open
rst                    released at 0.35 ns, so all four dividers run
clki, clkq             2 fF each, as on the dummy outputs inside vco
clkdiv2                the inverter that pll_core puts after it (nfin 2 and 3)
iprop                  no current, the proportional pump is off
every top-level net    0.15 fF wire load, spread by cfac
=====================  =========================================================

Each threshold offset is drawn once for every transistor instance of the
flattened circuit, so each path such as n.xvco.xconvq.ni1an gets its own
draw. It is applied through the BSIM-CMG instance parameter delvtrand. The
sigma is 15 mV for one fin at l = 20 nm, scaled by area:

   sigma = 15 mV / sqrt(nfin * l / 20 nm)

No device of the circuit is smaller than one fin at 20 nm, so no device
draws more than 15 mV sigma. Seeds 1 to 20 are used. For each seed the
transistors are sorted by their flattened name and given standard normal
draws in that order from the numpy generator default_rng(seed), times
their own sigma. The circuit holds 421 transistors.

A run from standby takes about 8 ns to settle, because the converters'
input coupling capacitors charge through the 400 kΩ feedback with a time
constant near 1.4 ns at tt and 2 ns at ss. Each seed is therefore restarted
from the last time point of a settled nominal run, with every circuit node
set by .ic. The only slow state that a seed's offsets change is the charge on
each coupling capacitor, which must follow the trip point of its own input
inverter. The bench takes the trip point shift per volt of nmos and pmos
offset from operating points with the ring held, and moves each input node
at the restart by the corner's share of that shift. The share is found from
seed 1, restarted once with none of the shift and once with all of it, as
the share at which the error does not drift. The bench runs as follows.

1. Start from standby with vctrl at 0.475 of vdd, stepped to 0.60 of vdd at
   3.2 ns. The frequency at each level gives the vctrl for 3.2 GHz, which
   must lie in the fine window (0.25 to 0.70 of vdd). Where it does not,
   or where the second level holds too few edges, the codes are searched
   (below) and the start is run again at the codes found.
2. Nominal rounds of 4.4 ns at that vctrl, each restarted from the last,
   until the error over 2.0 to 3.2 ns and over 3.2 to 4.4 ns differs by
   0.05 degrees or less (at most four rounds).
3. The nominal state restarted with no offset, which must give the nominal
   error within 0.05 degrees.
4. The two restarts of seed 1 for the share.
5. A probe with 30 mV on the Q converter's input nmos alone, which must
   move the error by at least 0.2 degrees, so that a delvtrand that did not
   reach the devices would stop the bench.
6. The twenty seeds, 1.9 ns each, measured over the last even number of
   whole cycles from 0.3 ns. The divider on each tap loads alternate cycles
   differently, so an odd count is cut by one.

The code search (tools/code_search.py) runs the oscillator from standby at
vmid for 4.6 ns and takes the frequency from 2.2 ns on. It measures the
preset codes and eight legs away for the leg step. Where the legs for
3.2 GHz fall within two legs of either end of the thermometer, it moves the
band by the step between the last two bands measured, starting with the
next band, and restarts from 16 legs. It then corrects the legs until the
ring is within half a leg of 3.2 GHz, and fails after four band moves or
three corrections. The preset codes reach 3.2 GHz at every CI corner, so
the search runs only at the corner crossings (Corner crossings, Section 7).
A start or search deck that loses its operating point, or stops with a
time step too small, runs once more with the KLU solver.

Every run uses method=trap with a 2 ps maximum step, and fails the bench
when ngspice reports an abort, a time step too small or an error, or when a
measurement finds too few edges. The bench prints the magnitude of the
nominal error as nominal_deg once step 2 ends, and the worst seed's error as
error_deg at the end. nominal_deg feeds the project row quadrature_nominal
(at most 0.4 degrees, the share of the 3 degree row left once the plan's
mismatch budget of about 2.6 degrees on the worst seed is taken). When the
nominal error is past 3 degrees the bench stops before step 3 and prints no
error_deg, so quadrature_error has no figure and fails as well.

3. Results
----------

The figures below come from the quadrature bench on the schematic netlists,
run by signoff sim signoff/devon_quad.toml quadrature at each corner. CPU is
the ngspice time of the whole bench at the corner.

=========================================  ===========  ===========  ===========
Figure                                     tt           ss           ff
=========================================  ===========  ===========  ===========
Preset band, legs                          4, 18        7, 18        4, 8
vctrl for 3.2 GHz (V)                      0.490        0.4655       0.5145
Frequency (GHz)                            3.1956       3.1888       3.1967
Nominal rounds                             1            2            1
Nominal error, no mismatch (deg)           -0.024       -0.000       -0.023
Share of the held trip shift               0.471        0.517        0.478
Probe error, 30 mV on one input (deg)      -0.999       -1.058       -1.029
Standard deviation of the seeds (deg)      0.65         0.81         0.60
Worst seed                                 18           18           18
Worst seed's error (deg)                   +1.400       +1.749       +1.193
ngspice CPU (s)                            549          499          574
=========================================  ===========  ===========  ===========

The table was taken with the earlier ring_tail. With the low-noise tail of the
Ring oscillator datasheet (Section 1.1) the bench was run again at tt (signoff
sim quadrature at tt, working tree of commit d538946, schematic netlists).
vctrl of 0.490 V gives 3.1953 GHz, the nominal error is -0.032 degrees, the
probe error -1.118 degrees, and the worst seed is again 18, at +1.298 degrees,
in 377 s of ngspice CPU. The ss and ff columns were not run again.

At tt and ss vctrl sits at the top of the fine window, so the ring runs 4
and 11 MHz below 3.2 GHz with the preset codes, and at ff 3 MHz below. An
error in degrees scales with the frequency, so 0.4% low changes it by 0.4%
of itself. The worst seed is 18 at every corner, and ss, with the slowest
edges, is the worst corner. The plan's budget was 1.2 degrees sigma and
about 2.6 degrees on the worst of 20 seeds, so the converters were not
resized.

The errors of every seed are listed below, from the same runs.

====  ========  ========  ========
Seed  tt        ss        ff
====  ========  ========  ========
1     -1.132    -1.382    -1.001
2     -0.381    -0.279    -0.413
3     -0.466    -0.580    -0.463
4     -0.720    -0.470    -0.911
5     +0.417    +0.712    +0.346
6     -0.405    -0.194    -0.608
7     +0.207    +0.394    -0.096
8     -0.651    -1.048    -0.268
9     -0.130    -0.114    -0.175
10    -0.212    -0.507    +0.024
11    -0.821    -1.001    -0.757
12    +0.743    +1.013    +0.626
13    +0.660    +0.938    +0.575
14    -0.503    -0.205    -0.859
15    +0.889    +1.151    +0.671
16    -0.675    -0.434    -0.781
17    -0.007    +0.074    -0.033
18    +1.400    +1.749    +1.193
19    -0.364    -0.507    -0.355
20    +0.046    -0.053    +0.115
====  ========  ========  ========

4. Checks of the method
-----------------------

The worst seed was also run from standby for 12 ns at each corner, by
python3 bench/quadrature/run.py --standby 18 with the corner's signoff
environment, which runs the same deck and the same vctrl without the
restart. Its error over each 2 ns of the run is listed below with the
bench's figure for the same seed.

==================================  ===========  ===========  ===========
Seed 18 (deg)                       tt           ss           ff
==================================  ===========  ===========  ===========
From standby, 6 to 8 ns             +1.351       +1.365       +1.194
From standby, 8 to 10 ns            +1.404       +1.724       +1.199
From standby, 10 to 12 ns           +1.418       +1.806       +1.200
Quadrature bench (restart)          +1.400       +1.749       +1.193
==================================  ===========  ===========  ===========

The run from standby is still rising by 0.01 degrees at tt and about 0.08
degrees at ss over its last 2 ns, so the bench reads the worst seed about
0.02 degrees low at tt and 0.06 to 0.1 degrees low at ss, and within 0.01
degrees at ff. At tt, seed 1 restarted with none of the trip shift started
0.34 degrees below its settled value, and with all of it 0.40 degrees
above, so the calibrated share is what holds the bench to these few
hundredths of a degree.

5. Planted fault
----------------

The circuit fault q_converter_swapped takes the Q converter's inputs from
stage 3 in the wrong order, so clkq is inverted. Applied to a copy of the
project, with the netlists rebuilt, signoff sim of the quadrature bench at
tt read a nominal error of +179.97 degrees and error_deg of 181.61 (seed
18), and the row was missed. The faults check aims the fault at the row
quadrature_nominal, so that the bench stops after its nominal stage. On a
patched copy of commit 11e06da, signoff sim of the quadrature bench read
nominal_deg 179.97, 179.97 and 179.95 at tt, ss and ff, in 34, 47 and 35 s
of ngspice CPU against 182 to 185 s for the whole bench, and printed no
error_deg. The unpatched tree reads 0.030 degrees at tt (signoff sim at
commit 24fae36), and the CI run of commit efc04c7 gives a nominal error of
0.010 and 0.031 degrees at ss and ff. A first
candidate, the dummy divider left off the Q tap, moved the nominal error at
tt by 0.003 degrees only, because the tap has its own inverter, so the bench
cannot be expected to catch it.

6. Limitations
--------------

The restart holds the nominal charge on the 1 pF filters of the bias lines,
so a seed's bias offsets move the ring current over many nanoseconds after
it. This moves the frequency slightly during the short seed runs, not the
spacing in degrees. In the CI run of commit efc04c7 the bench took 182 to
185 s of ngspice CPU a corner (start 20 to 22 s, nominal 14 to 26 s, seeds
111 to 123 s), within the 4 minutes that the plan allows.

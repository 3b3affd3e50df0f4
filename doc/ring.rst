.. ----------------------------------------------------------------------------
.. ring.rst: quadrature ring oscillator datasheet
.. ----------------------------------------------------------------------------

Ring oscillator
===============

1. Design
---------

The oscillator (vco, in the hand-written netlist of the same name) is a ring
of four pseudo-differential stages (ring_stage) on one starved supply, vtop.
Each stage is a pair of inverters, inp driving outn and inn driving outp, with
a quarter-strength cross-coupled pair that holds the two outputs in antiphase.
Stage 4 feeds stage 1 crossed, so the ring runs at eight stage delays and
stages 1 and 3 are 90 degrees apart. Stage 1 drives the I converter and
stage 3 the Q converter. Stages 2 and 4 drive identical dummy converters, and
the three taps other than the I tap drive dummy divider inputs, so that every
ring node carries the same load.

The ring devices are nmos_lvt and pmos_lvt at l=80n, four times the minimum
length, which lowers flicker noise and slows the ring into its range. The
ring current, not the device size, sets the frequency. At 3.2 GHz vtop sits
near 0.38 V, so the ring is starved more than the kit notes prefer, because
the top of the range must still be reached at ss with vdd at 0.665 V and
about 0.15 V across the tail mirror and its switch.

ring_tail sources the vtop current through a pmos mirror whose input is the
diode at iprop. The band code selects the mirror's output legs, and every
other input adds current to the diode:

1. a base sink of 151 µA and one leg of 4 µA that are always on,
2. 31 thermometer legs of 4 µA, summed through their own mirror,
3. a degenerated nmos on vctrl, 28 kΩ in its source, which sinks more as
   vctrl rises,
4. the proportional pump, which draws current out of iprop (up) or pushes it
   in (dn).

Because the band scales the mirror ratio, a thermometer leg, the fine gain and
the proportional kick are each a fixed share of the ring current, and so move
the frequency by nearly the same fraction in every band. The mirror gain from
iprop to vtop runs from 0.72 (band 0) to 5.2 (band 15). The sink currents are
copied from pbias through a local 20 µA reference.

The band mirror has a base of 2.9 units. band[0] and band[1] switch one and
two units. The upper two bits are decoded into three unary segments of five
units (one segment for code 01, two for 10, three for 11), which removes the
major carry and stretches the top of the range. The segment switches are
pmos devices whose gate drivers have weak l=60n pull-ups and strong
pull-downs, so a new segment turns on before an old one turns off.

While ramp is high the thermometer sum passes through a 12 MΩ and 100 fF
filter, so a leg moves the ring current over 3.1 µs from 10% to 90% at tt
(ramp bench, tail alone). While ramp is low an eight-fin transmission gate
bypasses the filter and a step settles within 1 ns at tt and 1.7 ns at ss.

2. Ports
--------

The port orders below are those of the netlists. Bus bits are listed from the
most significant down.

=================  ===========================================================
Cell               Ports, in order
=================  ===========================================================
ring_stage         inp inn outp outn vtop vss hold holdb
ring_tail          vdd vss vtop band[3:0] therm[30:0] ramp vctrl iprop pbias
                   en hold holdb
vco                vdd vss en oen band[3:0] therm[30:0] ramp vctrl iprop pbias
                   rst clki clkq clkdiv2
=================  ===========================================================

The vco ports are described in the following table.

=========  =====  ==============================================================
Port       Dir    Function
=========  =====  ==============================================================
en         in     oscillator enable, low stops the tail and discharges vtop
oen        in     converter output enable, to all four converters
band       in     band code, binary, 0 is the lowest band
therm      in     thermometer, legs on from bit 0
ramp       in     high makes each leg ramp over about 3 µs, low switches it at once
vctrl      in     loop capacitor voltage, higher is faster
iprop      inout  proportional input, current drawn out raises the frequency
pbias      in     bias line of bias_cgm
rst        in     reset of the first divider, high holds clkdiv2 low
clki       out    I clock, gated by oen
clkq       out    Q clock, gated by oen
clkdiv2    out    first divider output, from the ungated I tap
=========  =====  ==============================================================

hold and holdb are made in ring_tail and go to all four stages.

3. Start-up
-----------

A four-stage pseudo-differential ring with one crossed connection has a
stable state in which both outputs of every stage are equal, alternate stages
opposite. The keepers are too light to leave it. While en is low, and for
0.7 ns after it rises, hold is high: every stage's outp is pulled low and its
outn pulled towards vtop. Stages 2 to 4 agree with that pattern and only
stage 1, at the crossing, fights it, so when hold falls the first edge
leaves stage 1 into a ring already set up for it. The delay is an RC of
100 kΩ and 10 fF after an inverter on en, and the same en discharges vtop
through a four-fin nmos.

4. Frequency plan
-----------------

The plan is set at the typical corner and 3.2 GHz, and each tuning element is
checked at every corner. The window of vctrl, from vlow (0.25 vdd) to vhigh
(0.70 vdd), is held at more than two thermometer legs by the fine gain, which
is measured in current so that it does not depend on the oscillator's
frequency gain.

==========================================  ===========  ===========  ===========
Quantity (tail alone, vtop fixed)           tt           ss           ff
==========================================  ===========  ===========  ===========
Fine window, in thermometer legs            2.34         2.27         2.67
Same, less two 20 mV comparator offsets     2.04         1.97         2.35
==========================================  ===========  ===========  ===========

The thermometer must reach, from mid-scale, half a band step, one count of
the band search and the whole fixed-code drift over -40 to 125 °C, since a
part locked at one end of the range may be taken to the other. The count of
256 reference cycles resolves 12.5 MHz at a 400 MHz reference and 15.6 MHz
at 500 MHz. The drift is the spread of the frequency at -40, 25 and 125 °C,
at fixed codes with the bias_cgm temperature correction, from the drift deck
at tt. Reach is taken upwards, the shorter side, because the frequency rises
less than linearly with the current.

==========================================  ===========  ===========
Budget at tt, schematic                     3.2 GHz      4.0 GHz
==========================================  ===========  ===========
Band at mid-scale                           4            8
Frequency at mid-scale (GHz)                3.114        4.046
Half band step (MHz)                        105          80
Count resolution (MHz)                      12.5         15.6
Fixed-code drift, -40 to 125 °C (%)         3.6          4.8
Fixed-code drift, -40 to 125 °C (MHz)       114          193
Required reach (MHz)                        232          289
Reach up from thermometer 16 (MHz)          328          378
==========================================  ===========  ===========

The thermometer would absorb up to 6.5% of end-to-end drift at either
frequency, which is the budget that the bias and ring together must hold.
At 4.0 GHz the band step is taken from the mid-scale estimate of band 9
(0.62 of the way up its range), and the reach from band 8's top less the
fine range above vmid. The drift deck (bench/ring_drift.sp) runs the two
bands at -40, 25 and 125 °C only, so a peak between those points is not
seen. At the ends of the range the lowest band reaches 1.46 GHz at ff and
the highest 4.38 GHz at ss, which leaves the same margin beyond 2.0 and
4.0 GHz.

5. Results
----------

The figures below come from the ring bench (bench/ring.sp) on the schematic
netlists, run with each corner's models, temperature, supply and passives,
with bias_cgm, four d2c converters and four div2_tspc inputs as the loads. The gains are taken at the band nearest 3.2 GHz with the thermometer
at 16 and vctrl at vmid (0.475 vdd). The kick is the step for 50 µA drawn out
of iprop, and the ring current is the current into vtop.

==========================  =========  =========  =========  ====================
Figure                      tt         ss         ff         Specification
==========================  =========  =========  =========  ====================
fmin_ghz                    1.385      1.256      1.462      at most 2.0
fmax_ghz                    5.550      4.384      6.373      at least 4.0
overlap_pct                 47.2       42.1       51.5       at least 10
preset band                 4          7          4
f at preset (GHz)           3.114      3.131      3.412
kvv_mhz_per_v               187        141        251
therm_step_mhz              25.1       18.5       30.4
band_step_mhz               210        259        238
kick_mhz                    328        289        351
ring_current_ua             412        454        475
vtop at preset (V)          0.377      0.392      0.377
==========================  =========  =========  =========  ====================

The bench takes 5.5 to 6 minutes of CPU at one corner in one ngspice process
on a shared machine.

The band ranges at tt are drawn in doc/plots/tuning_curves.png, from the
ring bench at tt of the CI run of commit 3dedc5d. The restart deck
(bench/ring_start.sp, tt, schematic) gives the figures below.

================================================  ======================================
Restart at tt, band 5, schematic                  Value
================================================  ======================================
Equal-output state, en high, 0 to 2 ns            stage 1 at 0.017 V, stage 2 at 0.338 V
Tap edges in that state                           none
Third edge after en, after 1.15 ns of standby     1.12 ns
Third edge after en, after 6 ns of standby        1.57 ns
vtop at the end of the 6 ns standby               0.1 mV
Frequency after either restart                    3.33 GHz
Ring node swing                                   0.43 V
Steepest ring edge                                14.4 mV/ps
================================================  ======================================

6. Limitations
--------------

The ring edges reach 14 mV/ps at 3.3 GHz, short of the 30 mV/ps that the
first quadrature budget assumed, so that budget is to be redone at the
measured rate.

The ring benches start from an operating point that converges at -40 °C only
with rshunt=1e9 and the divider in reset. The shunt pulls the ramp node of
ring_tail by up to four legs while ramp is high, so none of the ring decks
runs with ramp high, and the ramp figures above come from a deck of the tail
alone.

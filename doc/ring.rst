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

1. a base sink of 149 µA and one leg of 4 µA that are always on,
2. 31 thermometer legs of 4 µA, summed through their own mirror,
3. a degenerated nmos on vctrl, 28 kΩ in its source, which sinks more as
   vctrl rises,
4. the proportional pump, which draws current out of iprop (up) or pushes it
   in (dn).

Because the band scales the mirror ratio, a thermometer leg, the fine gain and
the proportional kick are each a fixed share of the ring current, and so move
the frequency by nearly the same fraction in every band. The mirror gain from
iprop to vtop runs from 0.72 (band 0) to 5.2 (band 15).

The sink currents are copied from pbias through a local reference of 160 µA
(Npref, sixteen bias unit devices) into an nmos diode at 1 µA a fin. The sinks
and legs use l=160n at the same density. Noise on pbias reaches the ring
current with a gain of more than ten, so Npref's gate is fed through a 10 MΩ
and 2 pF low-pass (a pole near 8 kHz) that removes the bias cell's noise. A
transmission gate shorts the 10 MΩ while en is low and for about 2 µs after
it rises, which covers the start of the bias cell, since a 20 µs filter would
otherwise hold a cold start. The bias stays on in standby, so a restart finds
the filter charged. Its gate leakage shifts the filtered node by 0.22 mV at tt
and 0.55 mV at ss (ramp deck below), about 0.2% and 0.5% of the reference.
The reference is large so that its own noise is small against the 230 µA it
sets, and the 1 µA a fin density keeps the temperature slope of the tail
that the bias correction was set for.

The band mirror has a base of 2.9 units. band[0] and band[1] switch one and
two units. The upper two bits are decoded into three unary segments of five
units (one segment for code 01, two for 10, three for 11), which removes the
major carry and stretches the top of the range. The segment switches are
pmos devices whose gate drivers have weak l=60n pull-ups and strong
pull-downs, so a new segment turns on before an old one turns off.

While ramp is high the thermometer sum passes through a 1 MΩ and 1 pF filter
(a 1 µs time constant) before the sink Nnsink. The filter's noise on nramp
falls as the capacitor grows for the same time constant, which is why it is
ten times the earlier 100 fF. While ramp is low a wide transmission
gate bypasses the resistor, and eight more copies of the sum mirror and its
diode (the booster) drive nsum, so that the 1 pF follows a leg step. The
booster's gates are switched rather than its channels, so the mirror ratio is
the same in both modes and no switch drop enters it. The booster draws about
eight times the leg sum while ramp is low, which is only before the first
lock.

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
ramp       in     high makes each leg ramp over about 2 µs, low switches it at once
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

While en is low a transmission gate of 64 fins a side (Npen and Nnen) cuts
the local reference, and Nnoff holds the sink gates low. The gate drops about
20 mV at 160 µA. A pmos alone would drop more than twice that, because the
reference node sits near 0.4 V. The pbias filter keeps its charge through
standby because the bias cell stays on. Its bypass closes again after about
2 µs of standby, which does nothing to a charged filter.

4. Frequency plan
-----------------

The plan is set at the typical corner and 3.2 GHz, and each tuning element is
checked at every corner. The window of vctrl, from vlow (0.25 vdd) to vhigh
(0.70 vdd), is held at more than two thermometer legs by the fine gain, which
is measured in current so that it does not depend on the oscillator's
frequency gain.

The window in legs below is kvv_mhz_per_v times the window, over
therm_step_mhz, from the ring bench of Section 5 at the preset band of each
corner.

==========================================  ===========  ===========  ===========
Quantity (ring bench, preset band)          tt           ss           ff
==========================================  ===========  ===========  ===========
Fine window, in thermometer legs            2.37         2.46         2.67
Same, less two 20 mV comparator offsets     2.07         2.13         2.35
==========================================  ===========  ===========  ===========

The thermometer must reach, from mid-scale, half a band step, one count of
the band search and the whole fixed-code drift over -40 to 125 °C, since a
part locked at one end of the range may be taken to the other. The count of
256 reference cycles resolves 12.5 MHz at a 400 MHz reference and 15.6 MHz
at 500 MHz. The drift is the spread of the frequency at -40, 25 and 125 °C,
at fixed codes with the bias_cgm temperature correction, from the drift deck
at tt. Reach is taken upwards, the shorter side, because the frequency rises
less than linearly with the current. It is the band's top (thermometer 31,
vctrl at vhigh) less the mid-scale frequency and less the fine range above
vmid, so it counts the thermometer alone. The budget below comes from the
ring bench at tt and the drift deck.

==========================================  ===========  ===========
Budget at tt, schematic                     3.2 GHz      4.0 GHz
==========================================  ===========  ===========
Band at mid-scale                           4            8
Frequency at mid-scale (GHz)                3.128        4.064
Half band step (MHz)                        105          77
Count resolution (MHz)                      12.5         15.6
Fixed-code drift, -40 to 125 °C (%)         3.4          4.8
Fixed-code drift, -40 to 125 °C (MHz)       108          196
Required reach (MHz)                        225          289
Reach up from thermometer 16 (MHz)          317          358
==========================================  ===========  ===========

The thermometer would absorb up to 6.4% of end-to-end drift at either
frequency, which is the budget that the bias and ring together must hold.
At 4.0 GHz the band step is taken from the mid-scale estimate of band 9
(0.62 of the way up its range), and the fine range above vmid from the fine
gain at band 4 scaled by the frequency. The drift deck (bench/ring_drift.sp)
runs the two bands at -40, 25 and 125 °C only, so a peak between those points
is not seen. Its drift was 3.57% and 4.81% with the previous tail, against
3.45% and 4.82% now. It moves by about 0.1 points for each percent of tail
current, in opposite directions at the two bands, and the base sink of
149 µA is the level that balances them. The 25 °C reading is
taken a few ns after the band search starts and moves by about 0.2% with the
tail's start-up state, so smaller changes are within the deck's resolution.
At the ends of the range the lowest band reaches 1.46 GHz at ff and the
highest 4.37 GHz at ss, which leaves the same margin beyond 2.0 and 4.0 GHz.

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
fmin_ghz                    1.383      1.266      1.457      at most 2.0
fmax_ghz                    5.550      4.371      6.389      at least 4.0
overlap_pct                 47.2       39.6       52.1       at least 10
preset band                 4          7          3
f at preset (GHz)           3.128      3.149      2.890
kvv_mhz_per_v               186        139        219
therm_step_mhz              24.7       16.9       27.1
band_step_mhz               210        259        535
kick_mhz                    325        284        308
ring_current_ua             415        458        358
vtop at preset (V)          0.377      0.393      0.361
==========================  =========  =========  =========  ====================

The bench takes 5.5 to 7 minutes of CPU at one corner in one ngspice process
on a shared machine. At ff the preset is band 3, and its band step is the
step to band 4, where the two binary bits roll over into a segment. The bench
picks the band whose estimate 0.62 of the way up its range is nearest
3.2 GHz, and at ff band 3 (2.93 GHz estimated) now wins over band 4
(3.47 GHz) by 7 MHz, although band 4 at mid-scale (3.42 GHz) is the nearer.
The ff gains above are therefore those of band 3, not comparable with the
band 4 gains of the earlier tail.

The band ranges at tt are drawn in doc/plots/tuning_curves.png, from the
same bench. The restart deck (bench/ring_start.sp, tt, schematic) gives the
figures below. The deck now uses a 1 TΩ shunt on every node instead of
1 GΩ, because the 1 GΩ shunt pulled the pbias filter of ring_tail 8 mV low
and ran the ring 3.5% fast (failure note "Simulator shunt loaded the pbias
filter"). The previous tail gives 1.12 ns, 1.57 ns and 3.33 GHz in the same
deck.

================================================  ======================================
Restart at tt, band 5, schematic                  Value
================================================  ======================================
Equal-output state, en high, 0 to 2 ns            stage 1 at 0.017 V, stage 2 at 0.338 V
Tap edges in that state                           none
Third edge after en, after 1.15 ns of standby     1.09 ns
Third edge after en, after 6 ns of standby        1.57 ns
vtop at the end of the 6 ns standby               7 µV
Frequency after either restart                    3.34 GHz
Ring node swing                                   0.44 V
Steepest ring edge                                14.5 mV/ps
================================================  ======================================

The ramp deck (bench/ring_ramp.sp) runs ring_tail and bias_cgm alone with
vtop held at 0.38 V, band 4, thermometer 15 and vctrl at vmid, and steps leg
15. The ss and ff columns come from copies of the deck with that corner's
model card, temperature, supply and passives. Settling is counted from the
middle of the 50 ps code edge. The cold start enables bias_cgm and the tail
together through two inverters each.

==============================================  =========  =========  =========
Ramp deck, schematic                            tt         ss         ff
==============================================  =========  =========  =========
Ring current (µA)                               407        335        467
Leg step, ramp low (µA)                         6.14       4.18       7.74
Leg step to 90%, ramp low (ns)                  0.59       1.01       0.33
Leg step to 98%, ramp low (ns)                  0.98       1.68       0.55
Leg step, ramp high (µA)                        6.13       4.15       7.73
Leg ramp, 10% to 90% (µs)                       2.33       3.25       1.50
Largest jump when ramp rises, codes still (µA)  0.43       0.36       1.10
Bypass of the pbias filter after en (µs)        2.23       3.14       1.46
Cold start to 99% of the ring current (µs)      0.87       1.35       0.54
Ring current at bypass release, off final (%)   0.03       0.02       0.03
pbias filter offset from gate leakage (mV)      0.22       0.55       0.08
==============================================  =========  =========  =========

The previous tail, in the same deck at tt, gave a leg step of 6.17 µA that
reached 90% in 0.48 ns and 98% in 0.83 ns with ramp low, a ramp of 2.37 µs
from 10% to 90%, and a 0.52 µA jump when ramp rose. The jump when ramp rises
is a tenth of a leg or less and decays over the ramp's time constant.

6. Limitations
--------------

The ring edges reach 14 mV/ps at 3.3 GHz, short of the 30 mV/ps that the
first quadrature budget assumed, so that budget is to be redone at the
measured rate.

The ring benches start from an operating point that converges at -40 °C only
with rshunt=1e9 and the divider in reset, and even so the drift deck's
-40 °C point failed for some tail sizes (failure note "Standby operating
point lost at -40 °C"). The shunt loads the 1 MΩ ramp node and the 10 MΩ
pbias filter, so no ring deck runs with ramp high or with the filter's bypass
open, and the ramp and filter figures above come from the ramp deck of the
tail alone. The ramp deck runs at tt, and its ss and ff columns come from
edited copies run by hand.

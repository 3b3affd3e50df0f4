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

The band mirror has a base of 2.9 units. band[0] and band[1] switch one and
two units. The upper two bits are decoded into three unary segments of five
units (one segment for code 01, two for 10, three for 11), which removes the
major carry and stretches the top of the range. The segment switches are
pmos devices whose gate drivers have weak l=60n pull-ups and strong
pull-downs, so a new segment turns on before an old one turns off.

1.1 Tail reference and noise
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The sinks are copied from a local reference of 184 µA at tt, more than a
third of the ring current (436 µA at 3.2 GHz), so the current gain from the
reference to vtop is about 2.4. Its diode, the sinks and the legs run at
1 µA a fin with l=160n, which keeps the temperature slope for which the bias
cell's correction was set (design failure note "Sink density changed the
fixed-code drift"). The reference device's gate (pbf) is filtered from
pbias by 1.5 MΩ and 7 pF (10.5 µs at tt, 6.7 µs at ff), so the noise of the
bias cell reaches vtop only below about 15 kHz. The resistor is kept small
because the reference device's gate draws 22 pA at tt and 46 pA at ss, which
across the 10 MΩ of the first filter held pbf 0.2 mV from pbias (design
failure note "Reference filter node settles 0.2 mV from pbias").

The filter is bypassed while fast is high. The controller raises fast with
bias_en after reset and drops it after a counted filter wait, so the filter
never has to settle from reset through its own time constant. The reference
and its diode are switched by ref_en, which follows bias_en, and they stay on
in standby and under loss of reference, so pbf holds its charge and a
restart never waits for the filter. en switches only the ring's current: a
transmission gate passes the diode's gate to the sinks while en is high and
a pull-down holds the sinks off while it is low, and the same en drives
hold and discharges vtop. The gate carries no current, so it adds no drop.

While ramp is high the thermometer sum passes through 1 MΩ and 1.5 pF, so a
leg reaches its new current over 3.87 µs from 10% to 90% at tt (Tracking
window and leg ramp, Section 4). The resistor is small so that its noise on
the capacitor is small, and the capacitor is sized so that the 10 to 90%
time at ff stays above the 1.92 µs for which the ramp row was met. The sink
that takes the sum out of iprop (Nnsink) matches its diode (Nnsdia), so a
ramped leg equals a switched one. While ramp is low a 96-fin bypass shorts
the resistor and twelve more copies of the sum mirror and its diode drive the
capacitor, so a step settles in about 1 ns (Section 5). While ramp is high
the booster pmos is also cut from vdd by a source switch, which limits its
leakage into the sum at ss and 125 °C. Always-on switches of a twelfth of
its size under the sum diode and mirror repeat its drop, so the booster
still carries twelve times the mirror while ramp is low.

ramp drives a chain of four inverters, and the switches follow it in that
order. The first (rampb) drives Nnbyp, the second (rampp) drives Npbyp
alone, and the third and fourth (boostb and boostd) drive the booster's gate
switches and its source switch. At tt rampp follows rampb by 19 ps, boostb
follows rampp by 16 ps and boostd comes about 0.1 ns later (a copy of the
ramp deck of Section 5.1 at a 1 ps step). When ramp rises the booster's
pmos is cut before its nmos, so nsum falls by about 0.4 V for a few hundred
picoseconds. The bypass must already be open by then, because Cramp would
otherwise follow nsum and the sink would take less current until the ramp
filter recovered. When ramp falls the bypass closes before the
booster returns, and the tail current dips for about 2 ns while the
booster's gates share their charge with nsum and tsum. The figures of both
edges are given in Section 5.1 (design failure note "Tail current step at
the ramp rise").

The devices of the reference, the filters and the enable paths are listed
below with their reasons. The same reasons are written beside each device in
the schematic.

==============  ==============  =================================================
Device          l, fins         Reason
==============  ==============  =================================================
Npref           40n, 37         reference, 184 µA from pbf at tt, at least a
                                third of the ring current at every corner and
                                at the slow and cold crossing
Npen, Nnen      20n, 64         switch the reference with ref_en, about 23 mV at
                                184 µA
Nnoff           20n, 8          holds the diode off while ref_en is low
Nndia           160n, 185       diode of every sink, 1 µA a fin
Nnsg, Npsg      20n, 16         pass the diode's gate to the sinks while en is
                                high, with no current through them
Nnsoff          20n, 8          turns every sink off while en is low
Nnbase          160n, 149       standing current that sets the tail's level
Nnleg, Nnlegz   160n, 4         one leg of 4 µA each, Nnlegz always on
Nnsdia          160n, 24        diode of the leg sum
Nnsink          160n, 24        sinks the leg sum from iprop, matched to Nnsdia
Rpf, Cpf        1.5 MΩ, 7 pF    reference filter, 10.5 µs, Cpf to vdd so that pbf
                                follows supply steps as pbias does
Nnfb, Npfb      20n, 4          bypass of Rpf while fast is high
Rramp, Cramp    1 MΩ, 1.5 pF    leg ramp, 1.5 µs
Nnbyp, Npbyp    20n, 96         bypass of Rramp while ramp is low
Npri, Nnri      20n, 2          first ramp inverter (rampb), a light load on ramp,
                                drives Nnbyp
Nprp, Nnrp      20n, 4          second inverter (rampp), drives Npbyp alone so
                                that the bypass opens first
Nprb, Nnrb      20n, 2          third inverter (boostb), drives Nnbgp, Nnbgn and
                                Npbgpo after the bypass has opened
Nprd, Nnrd      20n, 4          fourth inverter (boostd), drives Npbgp, Npbgn,
                                Nnbgno and Nptbsw last
Nptbst          40n, 384        booster, twelve times the sum mirror, gate
                                switched while ramp is low
Nnbst           160n, 288       booster, twelve times the sum diode
Nptbsw          40n, 384        source switch of Nptbst, off while ramp is high,
                                0.40 µA of booster leakage at ss and 125 °C
                                against 0.82 µA without it
Nptdsw, Nptmsw  40n, 32         always on under Nptdia and Nptmir, repeat the
                                drop of Nptbsw
==============  ==============  =================================================

2. Ports
--------

The port orders below are those of the netlists. Bus bits are listed from the
most significant down.

=================  ===========================================================
Cell               Ports, in order
=================  ===========================================================
ring_stage         inp inn outp outn vtop vss hold holdb
ring_tail          vdd vss vtop band[3:0] therm[30:0] ramp fast ref_en vctrl
                   iprop pbias en hold holdb
vco                vdd vss en oen band[3:0] therm[30:0] ramp fast ref_en vctrl
                   iprop pbias rst clki clkq clkdiv2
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
fast       in     high bypasses the tail's reference filter, during the start wait
ref_en     in     tail reference enable, high with the bias, also in standby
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

The table above and the budget below were taken with the earlier tail. With
the present tail the ring bench's K_VV and leg step (Section 5) hold 2.45,
2.59 and 2.69 legs across the window at tt, ss and ff, and 2.14, 2.24 and 2.36
legs with two 20 mV offsets taken off. The drift deck (bench/ring_drift.sp at
tt, run with ngspice in the working tree of commit 3e68966, schematic
netlists, with ref_en high and fast low) keeps bands 4 and 8 and gives 3.55%
at 3.2 GHz (3.008, 3.119 and 3.056 GHz at -40, 25 and 125 °C) and 4.84% at 4.0
GHz (3.994, 4.048 and 3.852 GHz), against 3.6% and 4.8% with the earlier tail.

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
netlists, run with signoff sim at tt, ss and ff in the working tree of
commit bada1e3, with each corner's models, temperature, supply and
passives, and with bias_cgm, four d2c converters and four div2_tspc inputs
as the loads. ref_en is tied to the bias enable and fast is low. The gains
are taken at the band nearest 3.2 GHz with the thermometer at 16 and vctrl
at vmid (0.475 vdd). The kick is the step for 50 µA drawn out of iprop, and
the ring current is the current into vtop.

==========================  =========  =========  =========  ====================
Figure                      tt         ss         ff         Specification
==========================  =========  =========  =========  ====================
fmin_ghz                    1.379      1.265      1.448      at most 2.0
fmax_ghz                    5.525      4.354      6.354      at least 4.0
overlap_pct                 46.4       38.4       50.4       at least 10
preset band                 4          7          4
f at preset (GHz)           3.116      3.135      3.415
kvv_mhz_per_v               186.6      141.0      250.9
therm_step_mhz              24.01      16.30      30.88
band_step_mhz               209        258        239
kick_mhz                    327        287        350
ring_current_ua             412        455        476
vtop at preset (V)          0.377      0.393      0.377
==========================  =========  =========  =========  ====================

The leg step at ss is 12% smaller than with the earlier tail (18.5 MHz),
since the legs now run at l=160n, and at tt and ff it is within 4% of its
earlier value. The local reference carries 160 µA at tt (tail filter deck,
Section 5.1), 39% of the ring current at the preset.

5.1 Tail block decks
~~~~~~~~~~~~~~~~~~~~

Three decks of ring_tail with bias_cgm run outside CI with make tail-blocks,
at tt, at ss and at the slow and cold crossing with passives high (ss
models, -40 °C, 0.665 V, rfac = cfac = 1.2). Each starts from the operating
point of its own netlist at its corner.

The filter deck (bench/blocks/tail_filter_tb.sp) solves the reset state
(bias off and pbias held at vdd, reference and ring off) and raises bias_en,
ref_en and fast together. A first run keeps fast high for 40 µs and gives
the time after which pbf stays within 0.1 mV of the final pbias. A second
run drops fast at the end of the controller's filter wait at reset (6 µs)
and gives what is left on pbf. The reset state converges at the crossing
only with a shunt on every node, so the deck solves it with 10 GΩ and raises
the shunt to 1e30 Ω 10 ps into each run, before the enables rise (design
failure note "Reference filter deck lost its operating point at -40 °C").
The leg deck (bench/blocks/tail_leg_tb.sp) holds vtop at 0.55 vdd with ramp
low and switches leg 17 on, and gives the time to 98% of the step. Since the
ramp switches gained their chain of four inverters, the filter deck writes
bias_en every 20 ps of its edge, which holds the step to 20 ps through the
bias start. With the 0.1 ns step alone that start stopped at tt with
"timestep too small".

The ramp deck (bench/blocks/tail_ramp_tb.sp) runs the tail as in lock, with
vctrl at vmid, the proportional pump enabled and idle on iprop, and the
band, legs and pump code of the process's row of the loop presets (band 4
and 19 legs at tt, band 7 and 20 legs at ss and at the crossing). A first
run of the whole oscillator at those codes gives the ring's mean vtop over
six I tap periods, and a second run holds vtop there with the oscillator
disabled. ramp rises 20 ns into the second run and falls 120 ns later. The
steps are taken from 2 ns means before each edge and 1 ns means after it,
and the dip is the lowest current within 5 ns of the fall. Both runs solve
their operating point with 10 GΩ on every node, which the oscillator's
point needs at -40 °C, and the second run raises the shunt to 1e30 Ω 10 ps
in. With the shunt left on, a copy of the deck without the oscillator read
nramp 0.008 mV lower 100 ns after the rise at tt, since the shunt pulls it
down behind Rramp.

The columns below are from make tail-blocks at commit 7e0fc5f, whose cell
opens the ramp bypass before the booster is cut, on the schematic netlists.
Each ramp deck took 7 to 8 minutes of CPU.

==========================================  ===========  ===========  ===============
Figure                                      tt           ss           ss, -40 °C,
                                                                      0.665 V, 1.2
==========================================  ===========  ===========  ===============
pbias (V)                                   0.2879       0.2538       0.2549
Reference current (µA)                      184.3        157.2        126.5
pbf within 0.1 mV of final pbias (µs)       2.96         4.97         4.47
pbf step when fast drops at 6 µs (µV)       -0.7         -0.3         -0.7
pbf from final pbias, at the drop (µV)      -0.2         11.8         1.3
Same, 2 µs after the drop (µV)              6.1          21.8         3.8
Same, 10 µs after the drop (µV)             22.8         51.6         11.4
Leg step at vtop, ramp low (µA)             5.74         3.75         4.04
Leg step to 98%, ramp low (ns)              1.20         2.07         1.98
Ring at the presets, vctrl at vmid (GHz)    3.174        3.187        3.305
Ring's mean vtop (V)                        0.3794       0.3959       0.4039
Tail current, ramp low (µA)                 425.86       468.75       394.68
Step 5 ns after the ramp rise (µA)          +0.046       +0.095       -0.004
Step 100 ns after the ramp rise (µA)        +0.033       +0.096       -0.011
nramp 5 ns after the ramp rise (mV)         +0.036       +0.096       -0.002
nramp 100 ns after the ramp rise (mV)       +0.028       +0.098       -0.005
Current within 5 ns of the rise (µA)        -0.40/+0.79  -0.29/+0.96  -0.55/+0.23
Lowest nsum within 5 ns of the rise (mV)    -401.7       -386.9       -402.5
Largest dip within 5 ns of the fall (µA)    -24.18       -15.07       -15.45
Fall settled to within 0.1 µA (ns)          1.86         2.83         2.69
Change 20 ns after the fall (µA)            -0.036       -0.099       +0.007
==========================================  ===========  ===========  ===============

The same deck on the cell of commit 21a12d9, whose bypass pmos shared its
driver with the booster's switches, stepped by -4.63, -4.37 and -2.68 µA
5 ns after the rise (design failure note "Tail current step at the ramp
rise"). What is left at tt is the charge that the two bypass halves inject
into Cramp as they open, and at ss the step is 0.1 mV on nramp, 2% of the
fault's.

The ramp deck was also run at ff (ff models, -40 °C, 0.735 V, rfac = cfac
= 0.8, band 4 and 9 legs) with ngspice in the folder layout of make
tail-blocks, outside the target. There the cell of commit 21a12d9 stepped
by -1.38 µA and the present cell steps by -0.43 µA 5 ns after the rise
(-0.30 mV on nramp), 0.05 of the ramp bench's leg of 7.94 µA at ff, and the
fall dips by up to 29.5 µA. At -40 °C the nmos half of the bypass injects
more charge into Cramp than the pmos half returns, and that imbalance is
most of the step that remains at ff.

Without the source switch (commit 951bda9) the leg steps were 5.79, 3.88
and 4.05 µA and took 1.19, 2.05 and 1.97 ns, with the same filter figures.
The switch's drop costs the sum mirror headroom, most at ss and 125 °C. The
ring bench figures of Section 5 were not taken again with the switch.

The filter settles slowest at ss, and the filter wait of 6 µs covers it with
1.03 µs to spare. fast then drops with pbf within 12 µV of pbias. After the
drop pbf moves slowly towards the offset that the reference device's gate
current sets across Rpf (0.096 mV at ss). A 1 MΩ and 16 pF filter, tried
before, took 6.27 µs at tt, since pbias charges the larger capacitor through
the bypass (make tail-blocks at commit 5ebcea1).

The band ranges at tt are drawn in doc/plots/tuning_curves.png, from the
ring bench at tt of the CI run of commit 402de99. The restart deck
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

The restart deck (bench/ring_start.sp, tt, run with ngspice in the working
tree of commit 8233c4a, schematic netlists) was run again with the present
tail. The equal-output state holds stage 1 at 0.017 V and stage 2 at 0.338 V
with a tap swing of 0.08 mV, the third edge comes 1.09 ns after en from that
state and 1.57 ns after 6 ns of standby, vtop falls to 0.06 mV in that
standby, and both restarts run at 3.33 GHz with a 0.43 V swing and 14.4 mV/ps
edges, as with the earlier tail.

6. Limitations
--------------

The ring edges reach 14 mV/ps at 3.3 GHz, short of the 30 mV/ps that the
first quadrature budget assumed, so that budget is to be redone at the
measured rate.

The ring benches start from an operating point that converges at -40 °C only
with a shunt on every node and the divider in reset. The decks use 10 GΩ,
which holds pbf about 0.4 mV below pbias (about 0.3% in frequency at tt),
where 1 GΩ held it 4 mV low (design failure note "Simulator shunt loaded the
reference filter"). The ring decks run with ramp low, and the ramp figures
come from a deck of the tail alone.

The reference follows the bias cell's unit current, which is 30% lower at
the slow and cold crossing with passives high than at tt. With Npref at 32
fins and its diode at 160 the reference carried 109.6 µA there, 29.2% of the
374.8 µA that the ring draws at 3.2 GHz (band 7, 16 legs). Npref is
therefore 37 fins and its diode 185, which gives 126.4 µA and 33.8% there
and leaves the ring current within 0.3% at fixed codes (design failure note
"Tail reference under a third of the ring current when slow and cold").
Its larger gate leaves pbf 0.096 mV from pbias at ss, inside the loop
bench's 0.1 mV start check.

At ss and 125 °C the off booster pmos (Nptbst) alone leaked 0.82 µA into the
leg sum's diode while ramp was high, so the tail current was 0.75 µA higher
with ramp high than with ramp low at the same codes. With its source switch
the offset is 0.14 µA, under a twentieth of a leg, and the rest of the
booster's leakage takes part in that balance. The leg step at ss is 3.2%
smaller in the leg deck and 6.1% smaller in the ramp bench's ring deck
(design failure note "Ramp node offset at ss and 125 °C").

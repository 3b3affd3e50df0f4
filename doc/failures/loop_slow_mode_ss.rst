.. ----------------------------------------------------------------------------
.. loop_slow_mode_ss.rst: slow tail of the whole loop at ss
.. ----------------------------------------------------------------------------

Model decay time at ss hinges on the loop's slow tail
=====================================================

The whole transistor loop at ss starts at 18 legs with vctrl at 0.4805 V,
steps to 19 legs at 7.74 ns and reaches Locked at 82.7 ns, with band 7 and
pump code 4 throughout. After the step the phase error peaks at +36.2 ps
and falls slowly, to +15.0 ps at 100 ns and +6.8 ps at 288 ns, while vctrl
climbs to 0.4998 V and still rises 0.36 mV every five reference cycles at
the end. The loop bench's decay time is 70.70 ns for this record and
2.32 ns for the loop model from the same start, so settling_mismatch_pct
reads 100%.

1. Runs
-------

Every run is at ss (0.665 V, 125 °C, rfac and cfac 1.2) on the schematic
netlists at commit 307d791, with band 7, 19 legs and pump code 4 unless
stated. The open-loop runs hold vctrl at 0.478 V by a source and keep the
PFD and dividers in reset. The runs are listed in the table below.

==================  ==========================================================
Run                 Command or deck
==================  ==========================================================
Whole loop          ``LOOP_RUN=whole signoff sim signoff/devon_quad.toml loop
                    --corner ss`` (transistors, 300 ns)
Open, Locked        ``LOOP_RUN=open OPEN_LEGS=19 OPEN_VCTRL=0.478
                    OPEN_STOP_NS=300 OPEN_SAVE="xvco.xtail.pbf xvco.xtail.nramp
                    xvco.xtail.nsum pbias xcore.nbias" signoff sim
                    signoff/devon_quad.toml loop --corner ss``
Open, reset         The open-loop harness of that bench, outside signoff,
                    with the operating point at the reset levels, osc_en
                    rising at the first reference edge, pump_en at 2.72 ns,
                    and ramp, out_en and locked rising at 90 ns or held low
Pump kicks          The same harness from the Locked operating point with the
                    PFD replaced by sources, up and dn pulses of 57 ps every
                    reference cycle and dn 0 or 100 ps behind up, vctrl held
                    or free on C_I, 40 ns
Pull                The same with 10 µA pulled out of or pushed into iprop
Operating points    The loop bench's operating point of the same deck at the
                    Locked levels, with ramp high or low, at 125 °C and with
                    the corner header's temperature set to 25 °C
Model               The loop model with the whole run's model_params.svh and
                    start settings, outside signoff, ring frequency scaled
                    through RING_C0
==================  ==========================================================

The whole bench stopped after post.py because bench/model/start_tb.sv does
not compile in Icarus at this commit (its reference loop variable is named
edge, a keyword), so the model comparison was run on a copy with only that
name changed. OPEN_SAVE must not name iprop, which the bench saves anyway,
because the repeated vector stops the bench after its run.

2. Open-loop ring
-----------------

The ring frequency, averaged over the 5 ns ending at each time, is given in
the table below for the Locked operating point and for the reset start.

============  ==============  ====================  ====================
Time (ns)     Locked (GHz)    Reset, ramp at 90 ns  Reset, ramp low
                              (GHz)                 (GHz)
============  ==============  ====================  ====================
10            3.19914         3.19608               3.19608
50            3.19915         3.19622               3.19622
100           3.19881         3.19596               3.19547
200           3.19861         3.19628               3.19604
300           3.19902         3.19640               3.19607
============  ==============  ====================  ====================

Neither start drifts. The windows scatter by up to 0.02% with no trend,
as much in the Locked run as in the others, although its held nodes move by
0.11 mV at most over 300 ns. The bench's nsum figure (+109.7 mV) is its
start from uic, because nsum is not a held node.

The reset start runs 0.08 to 0.10% slower at every time. The difference is
nsum, and nramp behind it. The operating points of the loop deck with the
ring running, ramp high against ramp low, differ as given in the table
below.

==========  =================  =================
Node        Shift with ramp    Shift with ramp
            low, 125 °C (mV)   low, 25 °C (mV)
==========  =================  =================
nsum        -0.954             -0.014
nramp       -0.837             +0.080
iprop       +0.229             -0.020
==========  =================  =================

With ramp low the booster pair conducts beside the sum mirror. With ramp
high it is off, and the leakage of the parts that ramp switches off at nsum
(most likely the 384-fin booster device, the largest) lifts nsum at 125 °C.
The difference nearly vanishes at 25 °C. In the whole loop nramp follows
nsum through the bypass until Locked, then keeps its ramp-low value and
relaxes to the ramp-high one through Rramp and Cramp (2.16 µs at ss). In
the open-loop run with ramp at 90 ns it moved 0.16 mV of the 0.84 mV by
299 ns, 0.09 mV of that as a step at the switch. The Locked operating point
therefore starts nramp where the loop arrives only microseconds after
Locked.

3. Loop gains
-------------

The gains of the transistor deck are compared with the model bench's fit at
ss (signoff sim signoff/devon_quad.toml model --corner ss, same commit) in
the table below, at vctrl 0.478 V. K_P is taken from the phase the ring
gains per reference cycle with dn 100 ps behind up, against dn with up
(10.63 ps a cycle at 3.1991 GHz). I_I is the first step of a free vctrl over
3.0 pF, less the step with the reset pulses alone. K_VV comes from 33 ns
open-loop runs at 0.478 and 0.500 V.

============================  ====================  ===============
Quantity                      Transistor deck       Model fit
============================  ====================  ===============
K_P                           340 MHz               397.5 MHz
iprop slope                   6.16 MHz/µA           6.52 MHz/µA
I_I                           41.2 µA               41.5 µA
C_I                           3.0 pF                3.0 pF
K_VV, 0.478 to 0.500 V        95.5 MHz/V (reset),   102.3 MHz/V
                              87.7 MHz/V (Locked)
Damping ζ                     1.66                  1.78
Slow and fast time constants  233 and 26 ns         233 and 22 ns
============================  ====================  ===============

The model overstates K_P by 17% and K_VV by 7 to 17%. Of the K_P
difference 6% is in the iprop slope, and a 100 ps pulse gives 90% of the
kick that the pump bench's DC current predicts. The slow time constant,
close to K_P/K_I at this damping, is the same in both, and a larger K_P
would lengthen the model's tail rather than shorten it. The
reset pulses alone move the deck's vctrl by -0.073 mV a cycle, a charge the
model's pump (0.016% mismatch at DC) does not carry, which holds a static
error of about 5 ps in lock.

4. Cause
--------

The tail is the loop's own slow mode. At ss the loop locks at 19 legs with
vctrl near 0.50 V, above vhigh (0.4655 V), where the fine gain has fallen
to about 95 MHz/V from 150 MHz/V at vmid in the model fit. The loop is then
overdamped, and its slow mode decays with about 230 ns in the deck and in
the model alike. The records differ in how much of that mode the start
leaves. In the model the tail peaks at +8.9 ps near 70 ns, below 1/e of
the deviation of its aligned first error (-18.5 ps) from the final value.
The bench's decay time starts at the largest such deviation, so for the
model it ends within the first cycle. In the transistor record the tail
itself is the largest deviation.

The tail's size follows the ring frequency that the loop must still make up
after the leg step. At 0.478 V the fitted ring runs at 3.1981 GHz, the
deck's ring at 3.1961 GHz from the reset start (-0.064%) and at
3.1991 GHz from the Locked operating point (+0.030%). Scaling the model's
ring alone moves the bench's decay time from the model as the table below
gives.

==============  ================  ============================================
Ring scale      Decay time (ns)   Error at 100 and 288 ns, vctrl at 288 ns
==============  ================  ============================================
1               2.32              +8.5 ps, +3.8 ps, 0.4888 V
0.99965         2.52              +14.9 ps, +7.0 ps, 0.4963 V
0.99955         72.65             +16.8 ps, +7.9 ps, 0.4984 V
0.999362        95.21             +20.3 ps, +9.8 ps, 0.5025 V
==============  ================  ============================================

A model ring 0.045% slower than the fit follows the transistor record
(70.70 ns, +15.0 and +6.8 ps, 0.4998 V). That scale was chosen to match
the record, so it shows what decides the figure rather than predicting it.
It lies between the two open-loop starts, which keep the PFD and dividers
idle as the closed loop does not.

5. Fix
------

The transistor deck needs no change, since no node starts wrong for the
whole run and no node drifts within 300 ns. Three changes are proposed and
none is made here.

1. The comparison at ss must match the model's ring to the deck's within
   about 0.01%, because a 0.045% offset decides the decay time there. The
   ratio of the deck's frequency to the fit's at the start codes, measured
   with ramp low and the dividers running, goes into RING_C0 as its
   logarithm before the model runs from the same start.
2. Open-loop runs that stand for the first cycles after Locked (open_mode
   and the ten-cycle secant) should start nramp from an operating point
   with ramp low and raise ramp in the transient, as the controller does.
   Their Locked operating point makes the ring 0.09% faster than the loop
   sees for microseconds after Locked.
3. The ss lock point lies above vhigh, so the controller adds leg 20 after
   the hold-off. At 20 legs the model fit locks at 0.388 V with K_VV
   151 MHz/V, ζ 1.45 and a slow time constant of 145 ns. An ss preset of 19
   legs, which the start rule steps to 20, would start the whole run towards
   that lock point. This comes from the model fit only and was not run on
   transistors.

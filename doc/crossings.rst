.. ----------------------------------------------------------------------------
.. crossings.rst: block benches at the corner crossings
.. ----------------------------------------------------------------------------

Corner crossings
================

1. Design
---------

The CI corners move process, supply, temperature and passives together: ss
runs at 0.665 V and 125 °C with rfac and cfac at 1.2, ff at 0.735 V and
-40 °C with both at 0.8. The specification's ranges also allow the other
pairings, and a block whose own corners partly cancel at the CI corners can
fail there. Before the corners count as closed, each block's shortest bench
is run once at each crossing below by ``make crossings`` (tools/crossings.py),
outside CI. The target writes each run's corner header itself (model card,
``.option seed=1 method=trap``, ``.temp``, vdd, rfac, cfac and cwire), one
copy of the schematic netlists of build/cells, and the bench deck with its
own corner lines taken out, in build/crossings/CROSSING/BENCH. It judges
every figure, writes build/crossings/results.rst and exits non-zero when a
run fails, a figure cannot be read or a binding check is missed, after
running every case.

The crossings are listed in the following table. rfac and cfac are equal in
every crossing.

============  =======  =======  ========  ========  ============================
Crossing      Process  vdd (V)  Temp (C)  Passives  Kind
============  =======  =======  ========  ========  ============================
ss_cold_low   ss       0.665    -40       1.0       slow and cold
ss_cold_high  ss       0.735    -40       1.0       slow and cold
ff_hot_low    ff       0.665    125       1.0       fast and hot at low supply
ss_rc_low     ss       0.665    125       0.8       passives against transistors
ff_rc_high    ff       0.735    -40       1.2       passives against transistors
tt_rc_low     tt       0.700    25        0.8       passives alone
tt_rc_high    tt       0.700    25        1.2       passives alone
============  =======  =======  ========  ========  ============================

2. Benches and checks
---------------------

Each bench is run as it stands, with the checks it already prints. The
decks that carry their own corner (the bias, drift and restart decks) have
their model include, ``.temp`` and corner parameters replaced, and the drift
deck's supply variable set to the crossing's vdd. The drift deck sweeps its
own temperatures (-40, 25 and 125 °C) and searches its bands at 25 °C, so it
runs at 25 °C at every crossing. The checks are listed below. A binding
check fails the target when it is missed. A nominal check only marks a
figure outside the plan's nominal value.

==========  =============================  ==========================  ==============================
Bench       Figure                         Check                       Basis
==========  =============================  ==========================  ==============================
ring        fmin_ghz                       at most 2.0                 specification, range
ring        fmax_ghz                       at least 4.0                specification, range
ring        overlap_pct                    at least 10                 specification, band overlap
ring        window_legs                    at least 1.5                plan, fine window
ring_drift  drift_3g2_pct, drift_4g0_pct   at most 8                   plan, drift of ±4%
ring_start  third_edge_latched_ns          at most 20                  plan, restart of 20 ns
ring_start  third_edge_discharged_ns       at most 20                  plan, restart of 20 ns
bias        startup_ns, wake_ns            at most 1000                plan, start of 1 µs
comparator  offset_high_mv, offset_low_mv  magnitude at most 20        plan, comparator offset
comparator  decision_high_ps, _low_ps      at most 1000                half a 500 MHz cycle
cp_int      mismatch_pct                   at most 10                  plan, up and dn matched
pfd         gain_slope                     at least 0.9                plan, no dead zone
pfd         reset_pulse_ps                 30 to 60 (nominal)          plan, reset pulse
pfd         inside_lead_ps, inside_lag_ps  at most 100 (nominal)       plan, lock window
pfd         slow_inside_0, _75, _150       high, high, low             lock window at 250 MHz
div2        max_toggle_ghz                 at least fmax_ghz           plan, above the ring
div2        static_max_ghz                 at least half fmax_ghz      plan, above the ring
d2c         duty_pct                       48 to 52                    plan, duty cycle
d2c         min_pulse_pct                  at least 45                 specification, narrowest pulse
d2c_gate    min_pulse_pct                  at least 45                 specification, narrowest pulse
d2c_gate    partial_pulses                 0                           no partial pulse
model       jitter_ps                      at most 4                   specification, jitter
==========  =============================  ==========================  ==============================

window_legs is the frequency span of the fine window (vlow to vhigh, less
two 20 mV comparator offsets) at the ring's fine gain, in thermometer legs.
The divider checks take fmax_ghz from the ring bench at the same crossing.
The drift is the spread of the three frequencies as a share of the 25 °C
frequency, so the plan's ±4% allows 8% end to end. The benches used are the
ring bench (bench/ring.sp), the drift deck (bench/ring_drift.sp), the
restart deck (bench/ring_start.sp), the bias bench (bench/bias.sp) and
comparator_tb, cp_int_tb, cp_prop_tb, pfd_tb, div2_tb, d2c_tb and
d2c_gate_tb of bench/blocks.

``tools/crossings.py --ci`` runs the same assembly at the three CI corners
(tt, ss and ff, with the corner values of the locked limits) in place of the
crossings, so that a changed deck can be compared with the figures it gave
before at the corners that CI judges.

3. Results
----------

The tables below come from one run of ``make crossings`` on the schematic
netlists (build/crossings, netlists f8db9c912027), with two ngspice
processes at a time. The first judgement took the drift deck's report at
its own stops for a failure, so the table was judged again from the same
logs (``tools/crossings.py --judge-only``) once the log rule had been
corrected. The drift, restart, divider and comparator decks were then
mended (Section 5) and run again at all seven crossings on the same
netlists, by ``tools/crossings.py --bench NAME --crossing NAME`` into the
same folder, two ngspice processes at a time. Their figures below come from
those runs, and the whole table was then judged again from the logs. The
ramp resistor of ring_tail has since become 12 MΩ (netlists ce9cd5680a23),
and no crossing has been run on those netlists. A figure marked (m) misses
a binding check, (n) lies outside the plan's nominal value, and a run
marked failed gave no figure.

The ring bench gives the figures below. Every crossing covers 2.0 to
4.0 GHz with at least 31% band overlap and a fine window of at least 1.8
legs.

================  ==========  ==========  ==========  ==========  ==========  ==========  ==========
Figure            ss cold lo  ss cold hi  ff hot lo   ss rc 0.8   ff rc 1.2   tt rc 0.8   tt rc 1.2
================  ==========  ==========  ==========  ==========  ==========  ==========  ==========
fmin_ghz          1.256       1.405       1.439       1.457       0.9972      1.603       1.202
fmax_ghz          5.572       6.235       4.846       4.611       4.965       5.937       5.150
overlap_pct       45.32       48.17       46.20       31.37       54.72       43.46       50.96
window_legs       2.038       2.136       1.825       2.403       2.687       2.055       2.064
preset_band       5           4           6           6           7           3           6
f_preset_ghz      3.236       3.342       3.253       3.294       3.045       2.971       3.167
kvv_mhz_per_v     212.0       214.8       156.0       144.0       273.0       170.1       201.9
therm_step_mhz    26.98       29.24       22.15       15.54       29.54       22.77       26.90
band_step_mhz     207.2       242.0       149.6       147.0       311.3       511.5       170.9
kick_mhz          417.2       392.1       268.0       211.1       542.5       246.7       413.0
ring_current_ua   380.7       402.1       548.7       497.5       392.4       378.8       425.1
vtop_preset_v     0.4012      0.4052      0.3561      0.4024      0.3659      0.3702      0.3793
================  ==========  ==========  ==========  ==========  ==========  ==========  ==========

The drift deck and the bias bench give the figures below. The drift deck
runs the crossing's process, supply and passives at -40, 25 and 125 °C.

================  ==========  ==========  ==========  ==========  ==========  ==========  ==========
Figure            ss cold lo  ss cold hi  ff hot lo   ss rc 0.8   ff rc 1.2   tt rc 0.8   tt rc 1.2
================  ==========  ==========  ==========  ==========  ==========  ==========  ==========
drift_3g2_pct     7.775       6.786       6.493       13.95 (m)   10.46 (m)   4.304       5.791
drift_4g0_pct     12.31 (m)   9.817 (m)   4.285       18.33 (m)   5.431       9.220 (m)   3.232
f_3g2_cold_ghz    3.240       3.345       3.047       3.406       2.882       2.982       2.990
f_3g2_room_ghz    3.171       3.291       3.239       3.190       3.120       2.975       3.170
f_3g2_hot_ghz     2.993       3.121       3.257       2.961       3.208       2.854       3.174
f_4g0_cold_ghz    4.165       4.027       3.838       4.458       3.778       4.022       3.934
f_4g0_room_ghz    3.981       3.916       4.010       4.106       3.987       3.923       4.065
f_4g0_hot_ghz     3.675       3.642       3.918       3.705       3.995       3.661       3.961
bias drift_pct    13.14       14.26       37.64       1.124       43.19       13.54       35.60
ibias_ua          9.061       9.953       10.13       12.17       6.172       13.08       7.923
idd_ua            39.81       42.80       42.49       57.19       28.79       56.74       33.73
startup_ns        464.5       182.3       124.6       290.0       132.9       138.9       179.4
wake_ns           465.7       249.5       237.2       292.4       358.9       155.5       349.5
================  ==========  ==========  ==========  ==========  ==========  ==========  ==========

The bias drift_pct is the rise of the unit current from -40 to 125 °C.
The same bench, run at the three CI corners through the same deck
assembly in a scratch folder, gives 26.5% at tt, 24.5% at ss and 26.9% at
ff.

The restart deck gives the figures below.

========================  ==========  ==========  ==========  ==========  ==========  ==========  ==========
Figure                    ss cold lo  ss cold hi  ff hot lo   ss rc 0.8   ff rc 1.2   tt rc 0.8   tt rc 1.2
========================  ==========  ==========  ==========  ==========  ==========  ==========  ==========
third_edge_latched_ns     1.229       1.104       1.128       1.147       1.454       1.033       1.259
third_edge_discharged_ns  1.619       1.522       1.598       1.325       2.034       1.203       1.967
f_discharged_ghz          3.239       3.591       3.098       3.137       2.702       3.712       2.991
edge_mv_per_ps            16.59       18.61       9.695       10.05       12.48       16.01       12.87
========================  ==========  ==========  ==========  ==========  ==========  ==========  ==========

The block benches give the figures below.

================  ==========  ==========  ==========  ==========  ==========  ==========  ==========
Figure            ss cold lo  ss cold hi  ff hot lo   ss rc 0.8   ff rc 1.2   tt rc 0.8   tt rc 1.2
================  ==========  ==========  ==========  ==========  ==========  ==========  ==========
comparator
offset_high_mv    -0.4131     -1.147      -2.856      -3.157      -0.8578     -2.393      -1.365
offset_low_mv     2.338       1.357       -1.107      -1.400      1.406       0.6114      0.6296
decision_high_ps  380.8       338.9       282.8       359.6       256.3       260.2       355.4
decision_low_ps   381.5       339.4       283.0       359.9       256.7       260.5       355.9
cp_int
mismatch_pct      0.158       0.046       1.546       0.403       0.190       0.223       0.223
ii_ua             38.95       40.54       42.28       39.82       41.88       40.99       40.99
off_na            0.048       0.066       31.93       28.26       0.137       0.225       0.225
cp_prop
ip_ua             48.87       50.57       51.61       49.36       51.90       50.90       50.90
mismatch_pct      0.999       1.487       4.724       5.179       1.416       2.230       2.230
pfd
gain_slope        1.076       1.078       1.090       1.103       1.064       1.092       1.074
reset_pulse_ps    47.16       41.79       41.34       50.84       35.73       38.23       44.74
inside_lead_ps    110 (n)     90          120 (n)     140 (n)     80          100         110 (n)
inside_lag_ps     100         90          110 (n)     130 (n)     80          90          100
div2
max_toggle_ghz    40          40          40          40          40          40          40
static_max_ghz    18          20          20          18          20          20          20
d2c
duty_pct          49.73       49.54       50.06       50.31       49.17       50.04       49.30
min_pulse_pct     49.73       49.54       50.06       50.31       49.17       50.04       49.30
edge_mvps         7.686       7.617       10.82       7.997       10.32       10.77       7.723
d2c_gate
min_pulse_pct     49.56       49.74       50.00       50.18       49.53       49.66       49.66
partial_pulses    0           0           0           0           0           0           0
================  ==========  ==========  ==========  ==========  ==========  ==========  ==========

At 250 MHz the PFD's inside is high at 0 and 75 ps and low at 150 ps at
every crossing. The pumps' off currents of about 30 nA at 125 °C with fast
or low-resistance corners are leakage with en low and are reported only.
The pumps are biased by ideal bench sources, so the two tt crossings give
the same pump figures. d2c_gate tells ff from its supply and takes a 3 ps
step above 0.72 V, so at ff_hot_low it ran at the loop's 6 ps step, and it
did not stop there.

4. Failures
-----------

Every block bench of Section 3 works at every crossing, and every
specification row served by these benches is met there. The command
benches are in Section 7. The cases below miss a binding check or the
plan's nominal value, and each is listed with what it needs.

=====================  ======================  ============================================
Case                   Crossings               Result
=====================  ======================  ============================================
Fixed-code drift       ss_rc_low, ff_rc_high,  drift over the 8% of the plan's ±4%
                       ss_cold_low,
                       ss_cold_high,
                       tt_rc_low
PFD lock window        ss_cold_low,            wider than the plan's nominal ±100 ps
                       ff_hot_low, ss_rc_low,
                       tt_rc_high
=====================  ======================  ============================================

4.1 Fixed-code drift
~~~~~~~~~~~~~~~~~~~~

This is the known case drift_crossings. At ss and 0.665 V, with the ss
corner's passives at +20%, a part that locks at 4.0 GHz at -40 °C loses
lock as it heats to 125 °C, because its band's whole thermometer range ends
below 4.0 GHz. This case fails. The temperature correction of
bias_cgm sets a rise of the unit current from -40 to 125 °C that offsets the
ring's fall of frequency at constant tail current. Its slope follows both
the resistor and the transistors. Slow transistors and rfac 0.8 both lower
it, and fast transistors and rfac 1.2 both raise it. The CI corners pair ss
with rfac 1.2 and ff with rfac 0.8, so the two cancel there (24.5% and 26.9%
against 26.5% at tt). At the crossings the bias bench gives 1.1% at ss with
rfac 0.8, 13.1% and 14.3% at ss with rfac 1.0, 43.2% at ff with rfac 1.2 and
37.6% at ff with rfac 1.0. The ring then falls with heat where the slope is
low and rises where it is high. The drift deck gives 13.95% (3.2 GHz) and
18.33% (4.0 GHz) at ss with rfac 0.8, 10.46% at 3.2 GHz at ff with rfac
1.2, 12.31% and 9.82% at 4.0 GHz at ss with rfac 1.0, and 9.22% at 4.0 GHz
at tt with rfac 0.8, where the bias rises 13.5%, against 8% end to end. A
part locked at one end of the temperature range then needs more
thermometer reach than the 6.5% that the reach budget of the ring datasheet
(Section 4) allows, and the tracking logic would run out of legs and flag
calibration failure. The correction
needs a slope that holds for every pairing of resistor and transistor
corners, for example one set by ratios of like devices, and the drift deck
must then meet 8% at every crossing (design failure note "Bias temperature
correction fails where corners cross").

4.2 PFD lock window
~~~~~~~~~~~~~~~~~~~

The lock window follows gate delay and is 80 to 140 ps wide on either side
over the crossings, against the plan's nominal ±100 ps. This is the open
item pfd_window_corners. The window still holds 0 and 75 ps and drops 150 ps
at 250 MHz everywhere.

5. Deck mends
-------------

In the first run four decks gave no figure at some crossings, because the
deck itself failed there. Each was mended as listed below, without a change
to the cells, to what the deck measures or to any check. Each failure has
its own design failure note.

=============  ============================  ===================================
Deck           First run                     Mend
=============  ============================  ===================================
drift deck     no oscillation at 125 °C      both windows last four periods of
               (tt_rc_low), the third edge   the 25 °C band, so the code switch
               came after a fixed stop at    and the last stop follow the period
               3.5 ns
div2_tb        no operating point at ss and  1 GΩ shunt on every node, at every
               -40 °C (ss_cold_low,          corner
               ss_cold_high)
restart deck   no operating point at -40 °C  10 GΩ shunt on every node, at every
               with a 1 TΩ shunt             corner
               (ss_cold_low, ss_cold_high,
               ff_rc_high, and the CI
               corner ff)
comparator_tb  timestep too small at         wire load on the bench nets lh, ll,
               122.98 ns (ff_rc_high)        ref1 and clk, which had none
=============  ============================  ===================================

The comparator stop came from the bench's own load inverters. In copies of
the deck run once in a scratch folder at ff_rc_high, turning off the model
card's gate-current model (igcmod) for the reference drivers and load
inverters alone let the deck run through, while turning it off for any
group of the comparators' own devices did not. A 0.15 fF wire load on the
load inverters' outputs alone, with the card unchanged, also ran through
(design failure note "Comparator bench stops at ff under mismatch").

Each mended deck was run at the three CI corners with ``tools/crossings.py
--ci``, before the change (from a copy of the decks as they were) and
after it, on the netlists f8db9c912027, in scratch folders. The figures are
listed below.

========================  ========  ========  ========  ========  ========  ========
Figure                    tt        tt        ss        ss        ff        ff
                          before    after     before    after     before    after
========================  ========  ========  ========  ========  ========  ========
drift_3g2_pct             3.572     3.572     3.875     3.875     4.410     4.410
drift_4g0_pct             4.815     4.806     6.805     6.798     3.874     3.870
f_4g0_hot_ghz             3.851     3.851     3.724     3.725     3.809     3.809
third_edge_latched_ns     1.124     1.124     1.228     1.228     failed    1.032
third_edge_discharged_ns  1.566     1.566     2.013     2.013     failed    1.198
f_discharged_ghz          3.329     3.329     2.838     2.838     failed    3.652
max_toggle_ghz            40        40        36        36        40        40
static_max_ghz            20        20        14        14        20        20
reset_leak_pct            0.1003    0.1003    0.08413   0.08413   0.1192    0.1191
first_edge_ps             283.3     283.3     290.3     290.3     278.7     278.7
offset_high_mv            -1.630    -1.630    -2.119    -2.119    -1.390    -1.885
offset_low_mv             0.8648    0.8648    -0.6368   -0.8778   2.113     1.634
decision_high_ps          307.7     307.9     490.8     491.1     189.0     189.0
decision_low_ps           308.0     308.3     491.4     491.6     189.2     189.3
========================  ========  ========  ========  ========  ========  ========

The drift deck's 3.2 GHz figures are unchanged. The 4.0 GHz band is now
timed from 4.13 to 4.23 ns into the run instead of 3.9 ns, after a longer
time at the 3.2 GHz code, and its drift moved by at most 0.009 points. The
divider figures are unchanged but for 0.0001 points of reset leakage at ff.
The
restart deck gives the same figures at tt and ss with 10 GΩ as with 1 TΩ,
and at ff it had not run before, since its operating point failed there
too. The comparator's offsets are read from a ramp that moves 0.5 mV each
reference cycle. The wire loads on ref1 and clk move the clock edge, and
the decision on a ramp came one cycle apart in all four readings at ff and
in one at ss, so those offsets moved by one or two steps of 0.25 mV and the
decision times by at most 0.3 ps. The tt offsets are unchanged.

At the crossings where the first run had figures, the reruns left the
3.2 GHz drift and the restart times unchanged, and moved the 4.0 GHz drift
by at most 0.06 points (18.27 to 18.33% at ss_rc_low), the comparator
offsets by at most 0.24 mV and its decision times by at most 0.3 ps.
The divider's toggle figures are unchanged at the five crossings where it
ran before.

6. CPU time
-----------

The target took 93 min 54 s in all with two ngspice processes at a time
on a shared machine, and 174 min 29 s of CPU (``time make crossings``).
The ngspice processes took the CPU times below, summed over the seven
crossings. The drift, divider, comparator and restart decks are given with
the times of their reruns (Section 5), which ran one process an invocation,
two at a time.

==========  ===========  ==============  ================
Bench       Runs         CPU a run (s)   CPU in all (s)
==========  ===========  ==============  ================
ring        7            356 to 453      2844
ring_drift  7            254 to 283      1870
div2        7            240 to 272      1761
pfd         7            206 to 259      1666
ring_start  7            120 to 170      1021
comparator  7            125 to 156      986
d2c         7            42 to 49        322
bias        7            45 to 47        318
d2c_gate    7            7 to 13         64
cp_int      7            1               7
cp_prop     7            0 to 1          6
All         77                           10865
==========  ===========  ==============  ================

7. Command benches
------------------

The quadrature, steps and window benches run as signoff runs them, with
the crossing's process as the corner name. The steps bench takes its codes
from the controller's own sequence. The quadrature and window benches start
from that process's row of the presets table, and where those codes cannot
reach 3.2 GHz inside the fine window they search the band and legs for
3.2 GHz at the crossing (Quadrature error, Section 2). The process presets
missed 3.2 GHz at all seven crossings, so both benches ran at the codes
found. The figures below come from the schematic netlists of the present
ring_tail (reference of 37 fins, netlists aadede5af396), one run of each
bench at each crossing.

==============  ===========  ============  ===========  ===============  ============
Crossing        Band, legs   Quadrature    error_deg    min_pulse_pct    window_steps
                             run at (GHz)
==============  ===========  ============  ===========  ===============  ============
ss_cold_low     5, 15        3.2045        1.554        47.38            2.914
ss_cold_high    4, 12        3.2055        1.264        47.27            2.705
ff_hot_low      6, 14        3.2010        1.555        47.46            2.317
ss_rc_low       5, 20        3.2002        1.708        47.13            4.226
ff_rc_high      8, 12        3.2102        1.291        48.26            3.326
tt_rc_low       3, 29        3.2004        1.361        47.34            3.695
tt_rc_high      6, 18        3.2085        1.422        47.62            2.817
==============  ===========  ============  ===========  ===============  ============

Every figure meets its row (at most 3 degrees, at least 45% and at least
1.5 legs). The window bench found the same codes as the quadrature bench at
every crossing. Its ring at vmid ran at 3.197 to 3.214 GHz, with a fine gain
of 143 to 337 MHz/V and a leg step of 9.9 to 33.1 MHz.

Each run is one invocation of ``tools/crossings.py --bench NAME --crossing
NAME --jobs 1 --out FOLDER``, two at a time, except the runs of the first
pass (Section 7.2), which came from one invocation with ``--jobs 2``. The
commit of each run is listed below. The bench files of the earlier commits
differ from those of 1686c1d only in mends that the run did not reach (a
deck that stopped would have failed it), and in the code search's band
move after the first. Replayed on the frequencies that each run measured,
the search of 1686c1d picks the same codes.

============  ===================  ===================  ===================
Crossing      quadrature           steps                window
============  ===================  ===================  ===================
ss_cold_low   18d71b2 (449 s)      81943bc (276 s)      18d71b2 (817 s)
ss_cold_high  18d71b2 (409 s)      81943bc (262 s)      18d71b2 (799 s)
ff_hot_low    7539897 (371 s)      81943bc (231 s)      1686c1d (570 s)
ss_rc_low     (a) (399 s)          81943bc (211 s)      f3a60e0 (677 s)
ff_rc_high    18d71b2 (433 s)      18d71b2 (194 s)      18d71b2 (702 s)
tt_rc_low     18d71b2 (434 s)      81943bc (227 s)      7539897 (735 s)
tt_rc_high    18d71b2 (418 s)      81943bc (263 s)      7539897 (617 s)
============  ===================  ===================  ===================

The CPU time of each run is given in parentheses. (a) The quadrature run at
ss_rc_low started from the working tree between 7539897 and 18d71b2, with
the code search of 18d71b2 and without the KLU rerun, which no deck of that
run needed. The steps bench ran at 81943bc at six crossings, before its
standby and latched runs took the nodeset of Section 7.2, and was not run
again there.

7.1 Model bench
~~~~~~~~~~~~~~~

The model bench also runs at the crossings as a command bench (``--bench
model``). It fits its blocks at the crossing, runs the loop model, and
passes the gains and the codes of its cold lock at 400 MHz to the noise
budget, so the budget takes the crossing's own codes. Its jitter_ps is
judged against the specification's 4 ps, and its figures are given in the
noise datasheet (Section 6).

On commit d571a59 its block decks stopped at four crossings, and four
more decks stopped further on as the first ones were mended. Each deck
still runs first as it stands. Only where ngspice stops in it, or a ring
level holds too few edges, does it run again with the mend listed below,
so the decks at the CI corners are unchanged. The table names the
crossings at which the final run used each mend.

============  =========================================  ============================  ===================================
Deck          Stop                                       Mend used at                  Mend
============  =========================================  ============================  ===================================
ring_current  operating point, then "timestep too        ss_cold_high                  .nodeset of every node from the
              small" at 1.997 ns with 6 ps                                             point solved with 1 GΩ, and 5 ps
                                                                                       at ss below 0 °C
ring_current  fewer than three edges in the level at     ss_cold_low, ff_rc_high,      the short levels last 2.5 times
              band 0 with 100 µA drawn                   tt_rc_high                    the estimated periods
standby       operating point and sweep                  ss_cold_low, ss_cold_high     itl1 and itl2 at 1000
pumps         sweep                                      ss_cold_low                   itl1 and itl2 at 1000
divider       operating point, trouble at ck1            ss_cold_low, ss_cold_high     1 GΩ on every node
comparator    "timestep too small" at 5.475 ns           ff_rc_high                    the wide deck, with the wire load
                                                                                       on the bench nets
detector      "timestep too small" at 3.246 ns with      ss_cold_high, ff_rc_high      itl1 and itl2 at 1000, and a step
              6 ps, operating point                                                    of at most 3 ps
drift         operating point at -40 °C, trouble at      ss_rc_low, ss_cold_high       .nodeset of xbias.enb at its logic
              xbias.enb; "timestep too small" at                                       level, and a step of at most 3 ps
              1.823 ns at -40 °C, trouble at xbias.pg
============  =========================================  ============================  ===================================

The causes and the trials behind each mend are in the design failure notes
"Ring current deck of the model bench fails at the crossings", "Standby and
pump sweeps of the model bench lost at ss and -40 °C", "Divider and
comparator decks of the model bench stop at the crossings" and "Detector
deck stops at two crossings". The detector deck was added to the bench
after the run of commit eee71b2, and its row comes from the runs of commits
4e4ed90 and 5be3d34 (noise datasheet, Section 6). In those runs the drift
deck stopped at ss_rc_low and ss_cold_high. With its mend (commit d362e97)
``python3 tools/crossings.py --bench model --crossing ss_rc_low --crossing
ss_cold_high --jobs 2`` ran both through, with jitter_ps unchanged at 1.720
and 2.646 ps. At ss_cold_high the drift span is 9.41% and the CI part of the
temperature sweep holds Locked with no drop. At ss_rc_low the sweep's lock
at its start fails (the loop model ends at band 3 and 31 legs with cal_fail
set), so the sweep prints no figure there. This belongs to the drift at
that crossing (Section 4.1).

The mends were first set in every deck (commit 63243f3). The model bench at
tt (``signoff sim signoff/devon_quad.toml model --corner tt``) then moved
the figures below against the CI run of commit efc04c7, and the standby and
pump decks took 62 s more CPU, so the mends are now used only where a deck
stops. On commit eee71b2 every figure of the bench at tt is the same as in
the CI run to the six digits printed, jitter_ps (2.424 ps) included, and
its decks differ from those of the CI run in blank lines alone. The bench
was not run at ss and ff, where its first decks are also those of the CI
run.

========================  ===========  ===========  ===========
Figure at tt              CI, efc04c7  63243f3      eee71b2
========================  ===========  ===========  ===========
leg_step_mhz              22.6601      22.66        22.6601
kick_mhz                  365.295      365.294      365.295
ring_fit_error_pct        0.134219     0.134279     0.134219
ring_check_error_pct      2.54021      2.54018      2.54021
divider_delay_ps          72.5697      72.565       72.5697
cold_lock_us              12.3892      12.3852      12.3892
relock_ns                 439          427          439
step_mismatch_pct         6.04037      6.0404       6.04037
jitter_ps                 2.424        2.424        2.424
blocks_cpu_s              74.75        140.9        77.45
model_cpu_s               29.96        30.43        33.55
========================  ===========  ===========  ===========

7.2 First run and mends
~~~~~~~~~~~~~~~~~~~~~~~

The first pass was one run of ``tools/crossings.py --bench quadrature
--bench steps --bench window --jobs 2`` on commit 81943bc, in 3361 s of
wall time and 6614 s of CPU. Its quadrature and steps runs and the window
run at ss_cold_high ran the benches of that commit, with the results below.
The bench had been changed in the working tree before its other six window
runs started, so those ran the code search, and three of them stand in the
table above.

============  ===========================  ===============  ==================
Crossing      error_deg (seeds run at)     min_pulse_pct    window_steps
============  ===========================  ===============  ==================
ss_cold_low   1.627 (3.708 GHz)            47.38            see below
ss_cold_high  1.417 (4.109 GHz)            47.27            failed (c)
ff_hot_low    failed (a)                   47.46            see below
ss_rc_low     1.743 (3.486 GHz)            47.13            see below
ff_rc_high    failed (a)                   failed (b)       see below
tt_rc_low     1.323 (3.528 GHz)            47.34            see below
tt_rc_high    1.390 (2.881 GHz)            47.62            see below
============  ===========================  ===============  ==================

The process presets put the ring at vmid between 2.31 GHz (ff_rc_high) and
4.14 GHz (ss_cold_high). The quadrature bench held the vctrl for 3.2 GHz to
the fine window without a message, so five of its figures were not taken
at 3.2 GHz, and (a) at ff_hot_low and ff_rc_high its second start level
held two rising edges, where three are needed. (b) The steps bench's standby run and (c) the window
bench's ring deck lost their operating points. The later window runs then
lost the operating point of a search trial at ff_rc_high and of the
comparator deck at ss_cold_low, and at ff_hot_low they counted 4 of the 5
pauses of a comparator deck that had run through.

The decks were mended as listed below, without a change to the cells, to
what the decks measure or to any check. The mends in the last two rows run
only where a deck has lost its operating point, so that elsewhere the decks
are unchanged. Each failure has its own design failure note.

=============================  =========================  ===================================
Failure                        Crossings                  Mend
=============================  =========================  ===================================
codes far from 3.2 GHz         all seven                  a vctrl outside the fine window
                                                          fails, and the band and legs are
                                                          searched where the presets miss
stale first pause after        ff_hot_low                 taken as the first pause after
source stepping                                           source stepping as after gmin
                                                          stepping
standby deck's operating       steps and window at        .nodeset v(xbias.enb)=0 in the
point                          ss_cold_high, ff_rc_high   steps bench's standby and latched
                                                          runs and the window ring deck
standby deck's operating       quadrature and window at   the deck once more with KLU
point, with the nodeset        ss_cold_low,
                               ss_cold_high, ff_rc_high
comparator deck's operating    ss_cold_low,               the deck once more with 10 GΩ on
point                          ss_cold_high, ff_rc_high   every node
=============================  =========================  ===================================

The notes are "Quadrature and window benches off 3.2 GHz at the
crossings", "Window bench pause after source stepping", "Command bench
decks from standby lose their operating point at -40 °C" and "Window
comparator deck loses its operating point at ss and -40 °C". In the runs of
the first table, the KLU rerun was used for the quadrature start at
ss_cold_low, for one quadrature search trial at ff_rc_high, and for window
ring and search decks at ss_cold_high (8), ff_rc_high (2) and ff_hot_low
(1). The comparator deck's shunt was used at ss_cold_low, ss_cold_high and
ff_rc_high.

7.3 CI corners after the mends
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At the CI corners the preset codes reach 3.2 GHz and no deck stops, so the
code search and the reruns with KLU or the shunt do not run there. The
quadrature decks are therefore those of before and the bench was not run
again at tt, ss or ff. The nodeset does change the steps bench's standby
and latched decks and the window bench's ring deck at every corner. Both
benches were run with ``signoff sim signoff/devon_quad.toml BENCH --corner
C`` at commit 1686c1d (at ff on 18d71b2, whose bench files differ only in
when the KLU rerun is used), and no rerun with KLU or the shunt was made.
The figures are compared below with the CI run of commit e24442b.

========================  ========  ========  ========  ========  ========  ========
Figure                    tt        tt        ss        ss        ff        ff
                          e24442b   1686c1d   e24442b   1686c1d   e24442b   18d71b2
========================  ========  ========  ========  ========  ========  ========
standby_pulse_pct         48.98     49.00     48.44     48.45     49.27     49.20
therm_pulse_pct           49.03     49.05     48.72     48.73     49.33     49.31
band_up_pulse_pct         48.18     48.20     47.86     47.88     48.52     48.50
band_down_pulse_pct       47.48     47.47     47.04     47.00     48.01     47.97
min_pulse_pct             47.48     47.47     47.04     47.00     48.01     47.97
restart_ns                1.271     1.271     1.691     1.691     0.9255    0.9254
restart_latched_ns        1.048     1.048     1.132     1.132     0.8637    0.8636
window_steps              2.7536    2.8031    3.3673    3.2988    2.7403    2.7636
leg_shift_mv              113.07    111.07    87.55     89.37     118.44    117.45
fine_gain_mhz_per_v       194.69    198.77    146.25    143.90    292.47    293.75
leg_step_mhz              22.013    22.078    12.804    12.860    34.642    34.500
========================  ========  ========  ========  ========  ========  ========

These runs differ from the CI run in the nodeset and also in ring_tail,
whose reference has 37 fins here against 32 in commit e24442b. To separate
the two, the decks that carry the nodeset were run again alone, from the
same folders with only the nodeset line taken out. The results are listed
below.

============================================  ==========  ==========  ==========
Without the nodeset                           tt          ss          ff
============================================  ==========  ==========  ==========
steps standby run, largest edge shift (fs)    42          374         7
steps standby run, narrowest pulse moved by   0.0004      0.0002      0.0003
(points)
steps latched run, largest edge shift (fs)    1.6         0.2         0.7
window leg_shift_mv                           111.43      86.69       117.45
window fine_gain_mhz_per_v                    196.29      148.50      293.74
window_steps, from the same comparators       2.794       3.401       2.764
============================================  ==========  ==========  ==========

The steps bench's standby and latched runs are the same but for edge
shifts below 0.4 ps. Its thermometer and band runs start from the standby
run's snapshot and were not run again without the nodeset. The difference
of the steps figures from the CI run is therefore taken to come from the
tail. In the window bench's ring deck the two operating points differ by at
most 64 µV at tt (tail nodes tsum and gbp), which is within ngspice's
tolerances. The fine gain is read from two 2 ns levels while slow nodes of
the oscillator still settle from that start, and it moved by 1.3% at tt,
3.2% at ss and 0.004% at ff, and window_steps with it. The comparator_window
row (at least 1.5 legs) is met either way. This sensitivity of the fine
gain to the starting point is not mended here.

8. Not run
----------

comparator_load_tb, the pump lock benches, d2c_mismatch_tb and
d2c_power_tb were not run at the crossings, since each block's shortest
functional bench stands for it. The closed loop has not been run at any
crossing.

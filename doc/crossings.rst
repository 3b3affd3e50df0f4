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

3. Results
----------

The tables below come from one run of ``make crossings`` on the schematic
netlists (build/crossings, netlists f8db9c912027), with two ngspice
processes at a time. The first judgement took the drift deck's report at
its own stops for a failure, so the table was judged again from the same
logs (``tools/crossings.py --judge-only``) once the log rule had been
corrected. A figure marked (m) misses a binding check, (n) lies outside the
plan's nominal value, and a run marked failed gave no figure.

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
drift_3g2_pct     7.775       6.786       6.493       13.95 (m)   10.46 (m)   failed      5.791
drift_4g0_pct     12.33 (m)   9.82 (m)    4.295       18.27 (m)   5.429       failed      3.219
f_3g2_cold_ghz    3.240       3.345       3.047       3.406       2.882                   2.990
f_3g2_room_ghz    3.171       3.291       3.239       3.190       3.120                   3.170
f_3g2_hot_ghz     2.993       3.121       3.257       2.961       3.208                   3.174
f_4g0_cold_ghz    4.166       4.027       3.838       4.456       3.779                   3.934
f_4g0_room_ghz    3.981       3.916       4.010       4.106       3.987                   4.065
f_4g0_hot_ghz     3.676       3.642       3.919       3.706       3.995                   3.962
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

The restart deck gives the figures below. At -40 °C its operating point
does not converge (Section 4).

========================  ==========  ==========  ==========  ==========  ==========  ==========  ==========
Figure                    ss cold lo  ss cold hi  ff hot lo   ss rc 0.8   ff rc 1.2   tt rc 0.8   tt rc 1.2
========================  ==========  ==========  ==========  ==========  ==========  ==========  ==========
third_edge_latched_ns     failed      failed      1.128       1.147       failed      1.033       1.259
third_edge_discharged_ns  failed      failed      1.598       1.325       failed      1.203       1.967
f_discharged_ghz                                  3.098       3.137                   3.712       2.991
edge_mv_per_ps                                    9.697       10.05                   16.02       12.87
========================  ==========  ==========  ==========  ==========  ==========  ==========  ==========

The block benches give the figures below.

================  ==========  ==========  ==========  ==========  ==========  ==========  ==========
Figure            ss cold lo  ss cold hi  ff hot lo   ss rc 0.8   ff rc 1.2   tt rc 0.8   tt rc 1.2
================  ==========  ==========  ==========  ==========  ==========  ==========  ==========
comparator
offset_high_mv    -0.413      -1.147      -2.859      -3.149      failed      -2.393      -1.365
offset_low_mv     2.579       1.357       -1.266      -1.400      failed      0.614       0.630
decision_high_ps  380.6       338.6       282.6       359.4       failed      259.9       355.2
decision_low_ps   381.2       339.1       282.9       359.7       failed      260.3       355.6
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
max_toggle_ghz    failed      failed      40          40          40          40          40
static_max_ghz    failed      failed      20          18          20          20          20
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

Every block works at every crossing where its bench ran, and every
specification row served by these benches is met there. The cases below
missed a binding check or gave no figure. None is mended here, since the
cells and decks belong to their own blocks, and each is listed with what it
needs.

=====================  ======================  ============================================
Case                   Crossings               Result
=====================  ======================  ============================================
Fixed-code drift       ss_rc_low, ff_rc_high,  drift over the 8% of the plan's ±4%
                       ss_cold_low,
                       ss_cold_high
Drift deck window      tt_rc_low               no figure at 125 °C, drift over 8% at
                                               4.0 GHz in a corrected copy
Divider operating      ss_cold_low,            no figure
point                  ss_cold_high
Restart operating      ss_cold_low,            no figure
point                  ss_cold_high,
                       ff_rc_high
Comparator stop        ff_rc_high              no figure
PFD lock window        ss_cold_low,            wider than the plan's nominal ±100 ps
                       ff_hot_low, ss_rc_low,
                       tt_rc_high
=====================  ======================  ============================================

4.1 Fixed-code drift
~~~~~~~~~~~~~~~~~~~~

This is the known case drift_crossings. The temperature correction of
bias_cgm sets a rise of the unit current from -40 to 125 °C that offsets the
ring's fall of frequency at constant tail current. Its slope follows both
the resistor and the transistors. Slow transistors and rfac 0.8 both lower
it, and fast transistors and rfac 1.2 both raise it. The CI corners pair ss
with rfac 1.2 and ff with rfac 0.8, so the two cancel there (24.5% and 26.9%
against 26.5% at tt). At the crossings the bias bench gives 1.1% at ss with
rfac 0.8, 13.1% and 14.3% at ss with rfac 1.0, 43.2% at ff with rfac 1.2 and
37.6% at ff with rfac 1.0. The ring then falls with heat where the slope is
low and rises where it is high. The drift deck gives 13.95% (3.2 GHz) and
18.27% (4.0 GHz) at ss with rfac 0.8, 10.46% at 3.2 GHz at ff with rfac 1.2,
and 12.33% and 9.82% at 4.0 GHz at ss with rfac 1.0, against 8% end to end.
At tt with rfac 0.8 (13.5%) a corrected copy of the deck gives 9.21% at 4.0
GHz (Section 4.2). A part locked at one end of the temperature range then
needs more thermometer reach than the 6.5% that the reach budget of the ring
datasheet (Section 4) allows, and the tracking logic would run out of legs
and flag calibration failure. The correction needs a slope that holds for
every pairing of resistor and transistor corners, for example one set by
ratios of like devices, and the drift deck must then meet 8% at every
crossing (design failure note "Bias temperature correction fails where
corners cross").

4.2 Drift deck window
~~~~~~~~~~~~~~~~~~~~~

At tt with rfac 0.8 the band nearest 3.2 GHz at 25 °C is band 3 at 2.97 GHz.
The deck times two periods between 2.5 ns and a fixed stop at 3.5 ns, which
holds only when the first edge comes early enough, and at 125 °C the third
edge fell after the stop, so the deck ends with "no oscillation at 125 C". A
copy of the deck that times one period at -40 and 125 °C instead of two (run
once in a scratch folder, schematic netlists, not part of the target) gives
2.979, 2.975 and 2.850 GHz at 3.2 GHz, a drift of 4.32%, and 9.21% at 4.0
GHz, which misses 8% as well. The deck needs its first window to run until
the edges it times have come, as its second window already does.

4.3 Divider operating point at -40 °C
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

div2_tb solves an operating point for each clock frequency. At ss and -40 °C
it fails ("Transient op failed", trouble at the clock inverter node ck1) for
every second frequency at 0.665 V and for every frequency at 0.735 V. At
0.665 V the dividers divided correctly at every frequency whose operating
point converged, up to 36 GHz, but the deck's sweep goes on past a failed
point and its figures are not taken. A copy of the deck at ss_cold_high with
a 1 GΩ shunt (run once in a scratch folder, schematic netlists) converges at
every frequency and gives 40 GHz for div2_tspc and 20 GHz for div2_static,
so the dividers work there. The bench needs the start from zero with reset
asserted that pfd_tb and d2c_tb use, or the 1 GΩ shunt of the ring benches
at -40 °C.

4.4 Restart operating point at -40 °C
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The restart deck sets rshunt to 1 TΩ, which its own note limits to 25 °C. At
-40 °C (ss_cold_low, ss_cold_high, ff_rc_high) the operating point fails at
xbias.enb and the deck gives no figure. A copy of the deck at ss_cold_low
with a 1 GΩ shunt (run once in a scratch folder, schematic netlists) gives a
third edge 1.23 ns after a short standby and 1.62 ns after a long one, at
3.24 GHz, so the ring restarts there. The deck needs the 1 GΩ shunt at -40
°C, or a start that does not depend on leakage.

4.5 Comparator stop at ff and rfac 1.2
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

comparator_tb stops with "timestep too small" at vhigh at 122.98 ns at ff,
-40 °C, 0.735 V and rfac 1.2, with no threshold offsets. This is the stop of
the design failure note "Comparator bench stops at ff under mismatch", at
the same time in the run, and its cause is still not found. The offsets and
decision times at this crossing have no figure.

4.6 PFD lock window
~~~~~~~~~~~~~~~~~~~

The lock window follows gate delay and is 80 to 140 ps wide on either side
over the crossings, against the plan's nominal ±100 ps. This is the open
item pfd_window_corners. The window still holds 0 and 75 ps and drops 150 ps
at 250 MHz everywhere.

5. CPU time
-----------

The target took 93 min 54 s in all with two ngspice processes at a time
on a shared machine, and 174 min 29 s of CPU (``time make crossings``).
The ngspice processes took the CPU times below, summed over the seven
crossings.

==========  ===========  ==============  ================
Bench       Runs         CPU a run (s)   CPU in all (s)
==========  ===========  ==============  ================
ring        7            356 to 453      2844
ring_drift  7            280 to 329      2146
pfd         7            206 to 259      1666
div2        7            46 to 289       1514
comparator  7            142 to 150      1025
ring_start  7            21 to 156       598
d2c         7            42 to 49        322
bias        7            45 to 47        318
d2c_gate    7            7 to 13         64
cp_int      7            1               7
cp_prop     7            0 to 1          6
All         77                           10510
==========  ===========  ==============  ================

The short runs of div2 and ring_start are the ones whose operating point
failed.

6. Not run
----------

The quadrature, steps and window benches are command benches that were
being built while the target ran. They are in the target's list, run as
signoff runs them with the crossing's process as the corner name (so they
take that process's preset codes), and were not run at the crossings here,
so the results table marks them "not run" and the target fails on them. At
about 4, 4 and 15 minutes a corner they would add about 2.7 hours of CPU
to the target. The comparator window under mismatch, the quadrature error,
the narrowest pulse across code steps and standby, and the closed loop have
therefore not been seen at any crossing. comparator_load_tb, the pump lock
benches, d2c_mismatch_tb and d2c_power_tb were not run either, since each
block's shortest functional bench stands for it.

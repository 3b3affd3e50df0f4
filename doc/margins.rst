.. ----------------------------------------------------------------------------
.. margins.rst: specification margins with doubled wire loads
.. ----------------------------------------------------------------------------

Wire-load margins
=================

1. Design
---------

No analog block of devon-quad is drawn on ASAP7, so every figure of the
specification table comes from schematic netlists. Each net of those
netlists carries an estimated wire load of cwire = 0.15 fF to ground,
written {cwire*cfac} so that the corners spread it with the other
capacitors. The loads are placed in the cell schematics (``cells/*.sch``),
in the hand-written levels above them (spice/vco.sp and spice/pll_core.sp)
and on the nets that the benches add. The cell netlists and the two
hand-written levels hold 257 of them before the hierarchy repeats them. The
margin run repeats every bench that simulates circuits with cwire doubled to
0.30 fF on every net, which stands in for the layout that does not exist,
and compares each row with its figure at 0.15 fF.

cwire is a parameter of the run and is never changed in a cell. ``signoff
sim CONFIG BENCH --at cwire=VALUE`` adds it to the corner. For the ring
bench, which is a deck, signoff writes the corner's parameters before the
deck and again after it, and the last definition wins over the deck's own
0.15f. For the command benches (quadrature, steps, model, loop, window and
ramp) signoff writes ``.param cwire=VALUE`` into the corner header
($SIGNOFF_HEADER) and sets SIGNOFF_CWIRE. Every deck that a command bench
writes takes its cwire line from tools/wire_load.py, which writes the
default of 0.15f only when the included header defines no cwire, so the
parameter is never defined twice. A run in which SIGNOFF_CWIRE is set while
the header defines no cwire stops with an error. The CI run gives no value
and keeps 0.15 fF.

signoff takes the value as written. A word that is not a plain number, such
as 0.3f, is passed on as a string and reaches ngspice unchanged, so
``--at cwire=0.3f`` serves and 3e-16 is not needed.

2. Runs
-------

The 0.15 fF figures are those of the CI run of commit 3dedc5d, whose
spec/values.csv and report.json were copied into build/margins/ci. The 0.30 fF figures come from ``make margins`` with that
run as NOMINAL, which ran the benches one corner at a time, each corner a
signoff sim of its own. signoff keeps a row's figures only when every corner
of a run gave one, so one run of all three corners would lose the figures
of every corner of a bench that stops at one. Every run is made on the
schematic netlists that xschem writes into build/cells and the hand-written
levels spice/vco.sp and spice/pll_core.sp. Every ngspice run uses one
thread, and every seed is fixed. The command of a corner's run is::

    signoff sim signoff/devon_quad.toml ring quadrature steps model loop window ramp \
        --corner CORNER --at cwire=0.3f --out build/margins/doubled-CORNER -j JOBS

The runs are listed in the following table. The machine was shared with a
CI run and a release run, so their wall times are long.

======  =======  =====  ==========================================  =========
Corner  Commit   Jobs   Figures                                     Wall time
======  =======  =====  ==========================================  =========
tt      10e14c4  2      build/margins/doubled-tt/spec/values.csv    54.3 min
ss      f6fc9cb  3      build/margins/doubled-ss/spec/values.csv    25.6 min
ff      5c28fbd  3      build/margins/doubled-ff/spec/values.csv    45.4 min
======  =======  =====  ==========================================  =========

The three commits hold the same circuits and the same netlists. The ss run
was made again once the steps bench's thermometer case had been mended, and
the ff run once the comparator fit had been widened (Section 4). Neither
mend moves a figure at 0.15 fF, so the CI run of commit 3dedc5d still gives
the 0.15 fF figures (Section 4.2 and 4.4). The rows of the logic bench and
of the OpenROAD flow are not run with doubled loads, because a digital
simulation and the flow carry no analog wire load.

2.1 Default unchanged
~~~~~~~~~~~~~~~~~~~~~

A run without --at must give the CI figures exactly. The ring, ramp, steps
and quadrature benches were run at tt with ``signoff sim ... --corner tt``
and no --at, once on a copy of commit 53d71d9, before cwire became a
parameter, and once at commit 6c894ba. Every printed figure is the same, as
is every deck that the steps bench writes, and the decks of both runs hold
``.param cwire=0.15f`` once. A margin run at 0.15 fF at commit 6c894ba,
which sets cwire through the header, gives the same figures at tt. They are listed in
the following table.

=====================  ====  ========  ========  ===============
Figure                 Unit  53d71d9   6c894ba   0.15 fF run, tt
=====================  ====  ========  ========  ===============
ring.fmin_ghz          GHz   1.38417   1.38417   1.38417
ring.fmax_ghz          GHz   5.5497    5.5497    5.5497
ring.overlap_pct       %     47.3209   47.3209   47.3209
quadrature.error_deg   deg   1.4004    1.4004    1.4004
steps.min_pulse_pct    %     47.48     47.48     47.48
steps.restart_ns       ns    1.258     1.258     1.258
ramp.ramp_phase_ui           0.03833   0.03833   0.03833
=====================  ====  ========  ========  ===============

At the other corners the 0.15 fF run gives the figures of the CI run of
commit dff0a0a.

2.2 Doubled load in force
~~~~~~~~~~~~~~~~~~~~~~~~~

The 0.30 fF value was read back from the decks of a doubled run at tt at
commit 6c894ba, which wrote the same decks as the tt run of Section 2.
Each command bench's header.spice holds ``.param cwire=0.3f``, and its decks
hold the line ``* cwire is set by the corner header`` in place of the
default, so no deck of the run defines cwire twice. Each deck below was then
parsed by ngspice with its control section replaced by ``show``, which gives
the capacitance of one wire load as the simulation sees it. The deck of the
ring bench (run.sp) ends with ``.param cwire=0.3f`` after the deck's own
0.15f.

=============================================  ================  ===========
Deck of the doubled run at tt                  Capacitor         Capacitance
=============================================  ================  ===========
quadrature/tt_cwire_0.3f/seed01.sp             c.xvco.cw1        3e-16
steps/tt_cwire_0.3f/therm.sp                   c.xvco.cw1        3e-16
model/tt_cwire_0.3f/pfd.sp                     cw1, c.xdut.c1    3e-16
model/tt_cwire_0.3f/ring_current.sp            c.xvco.cw1        3e-16
loop/tt_cwire_0.3f/start_transistors/loop.sp   c.xvco.cw1        3e-16
loop/tt_cwire_0.3f/start_transistors/loop.sp   c.xcore.cw1       3e-16
window/tt_cwire_0.3f/ring.sp                   c.xvco.cw1        3e-16
window/tt_cwire_0.3f/comparators.sp            cw1nom            3e-16
ramp/tt_cwire_0.3f/tail.sp                     cw1               3e-16
=============================================  ================  ===========

The same deck of the 0.15 fF run (quadrature, seed01.sp) gives 1.5e-16.
The noise budget's decks, written by the model bench, also leave cwire to
the header.

3. Results
----------

.. margins table begin
.. Generated by tools/margins.py; do not edit between the markers.

The table below is generated by tools/margins.py from build/margins/ci/spec/values.csv (the CI run of commit 3dedc5d, cwire at its default of 0.15 fF) and build/margins/doubled-tt/spec/values.csv, build/margins/doubled-ss/spec/values.csv and build/margins/doubled-ff/spec/values.csv (signoff sim with --at cwire=0.3f, one run a corner, at commits 10e14c4 (tt), f6fc9cb (ss), 5c28fbd (ff)). Every figure comes from the schematic netlists with estimated wire loads, or from the loop model fitted to block runs of them where the row is a model row. A margin is the distance to the limit in the row's unit, positive when the limit is met, and Kept is the share of the 0.15 fF margin left at 0.30 fF. The worst line of a row is taken over the row's own corners.

=====================  ======  ============  ====  =============  =======  =============  =======  =====  ===================================
Row                    Corner  Limit         Unit  0.15 fF        Margin   0.30 fF        Margin   Kept   Doubled loads
=====================  ======  ============  ====  =============  =======  =============  =======  =====  ===================================
range_low              tt      at most 2     GHz   1.3842         0.61583  1.3737         0.62627  102%   met
range_low              ss      at most 2     GHz   1.2563         0.74366  1.2446         0.7554   102%   met
range_low              ff      at most 2     GHz   1.4622         0.53785  1.4542         0.54582  101%   met
range_low              worst   at most 2     GHz   1.4622 (ff)    0.53785  1.4542 (ff)    0.54582  101%   met
range_high             tt      at least 4    GHz   5.5497         1.5497   5.5203         1.5203   98%    met
range_high             ss      at least 4    GHz   4.3833         0.38327  4.3539         0.35388  92%    met
range_high             ff      at least 4    GHz   6.3731         2.3731   6.3472         2.3472   99%    met
range_high             worst   at least 4    GHz   4.3833 (ss)    0.38327  4.3539 (ss)    0.35388  92%    met
band_overlap           tt      at least 10   %     47.321         37.321   47.307         37.307   100%   met
band_overlap           ss      at least 10   %     42.133         32.133   42.131         32.131   100%   met
band_overlap           ff      at least 10   %     51.565         41.565   51.561         41.561   100%   met
band_overlap           worst   at least 10   %     42.133 (ss)    32.133   42.131 (ss)    32.131   100%   met
quadrature_error       tt      at most 3     deg   1.4004         1.5996   1.5765         1.4235   89%    met
quadrature_error       ss      at most 3     deg   1.7485         1.2515   2.0149         0.9851   79%    met
quadrature_error       ff      at most 3     deg   1.1931         1.8069   1.3143         1.6857   93%    met
quadrature_error       worst   at most 3     deg   1.7485 (ss)    1.2515   2.0149 (ss)    0.9851   79%    met
min_pulse              tt      at least 45   %     47.48          2.48     47.23          2.23     90%    met
min_pulse              ss      at least 45   %     47.08          2.08     46.73          1.73     83%    met
min_pulse              ff      at least 45   %     48.04          3.04     47.83          2.83     93%    met
min_pulse              worst   at least 45   %     47.08 (ss)     2.08     46.73 (ss)     1.73     83%    met
lock_typical           tt      at most 20    ps    9.661          10.339   4.8973         15.103   146%   met
lock_typical           ss      at most 20    ps    no figure [1]           no figure [2]                  no figure
lock_typical           ff      at most 20    ps    no figure [3]           1.783          18.217          not a corner of the row
lock_typical           worst   at most 20    ps    9.661 (tt)     10.339   4.8973 (tt)    15.103   146%   met
lock_corners           tt      at most 20    ps    9.661          10.339   4.8973         15.103   146%   met
lock_corners           ss      at most 20    ps    8.2117         11.788   no figure [4]                  FAILS, no figure
lock_corners           ff      at most 20    ps    0.46084        19.539   1.783          18.217   93%    met
lock_corners           worst   at most 20    ps    9.661 (tt)     10.339   4.8973 (tt)    15.103          FAILS, no figure at ss
reference_spur         tt      at most -35   dBc   -42.385        7.385    -49.559        14.559   197%   met
reference_spur         ss      at most -35   dBc   -54.041        19.041   no figure [4]                  FAILS, no figure
reference_spur         ff      at most -35   dBc   -37.109        2.1093   -38.611        3.6113   171%   met
reference_spur         worst   at most -35   dBc   -37.109 (ff)   2.1093   -38.611 (ff)   3.6113          FAILS, no figure at ss
power                  tt      at most 20    mW    0.86718        19.133   0.88267        19.117   100%   met
power                  ss      at most 20    mW    no figure [1]           no figure [2]                  no figure
power                  ff      at most 20    mW    no figure [3]           0.86995        19.13           not a corner of the row
power                  worst   at most 20    mW    0.86718 (tt)   19.133   0.88267 (tt)   19.117   100%   met
model_agreement        tt      at most 20    %     14.842         5.1577   41.556         -21.556  -418%  FAILS at 0.30 fF
model_agreement        ss      at most 20    %     522.43         -502.43  no figure [4]                  FAILS, no figure
model_agreement        ff      at most 20    %     11.582         8.4183   30.385         -10.385  -123%  FAILS at 0.30 fF
model_agreement        worst   at most 20    %     522.43 (ss)    -502.43  41.556 (tt)    -21.556         FAILS, no figure at ss
relock_time            tt      at most 600   ns    423            177      411            189      107%   met
relock_time            ss      at most 600   ns    239            361      439            161      45%    met
relock_time            ff      at most 600   ns    415            185      423            177      96%    met
relock_time            worst   at most 600   ns    423 (tt)       177      439 (ss)       161      91%    met
cold_lock_time         tt      at most 20    us    7.3852         12.615   7.3692         12.631   100%   met
cold_lock_time         ss      at most 20    us    8.121          11.879   8.9143         11.086   93%    met
cold_lock_time         ff      at most 20    us    9.4492         10.551   10.101         9.8988   94%    met
cold_lock_time         worst   at most 20    us    9.4492 (ff)    10.551   10.101 (ff)    9.8988   94%    met
bandwidth_low          tt      at least 5    MHz   7.7327         2.7327   8.0373         3.0373   111%   met
bandwidth_low          ss      at least 5    MHz   7.2414         2.2414   7.4506         2.4506   109%   met
bandwidth_low          ff      at least 5    MHz   7.8955         2.8955   7.6889         2.6889   93%    met
bandwidth_low          worst   at least 5    MHz   7.2414 (ss)    2.2414   7.4506 (ss)    2.4506   109%   met
bandwidth_high         tt      at most 12    MHz   8.645          3.355    8.4881         3.5119   105%   met
bandwidth_high         ss      at most 12    MHz   9.5243         2.4757   8.8717         3.1283   126%   met
bandwidth_high         ff      at most 12    MHz   9.1908         2.8092   9.3756         2.6244   93%    met
bandwidth_high         worst   at most 12    MHz   9.5243 (ss)    2.4757   9.3756 (ff)    2.6244   106%   met
peaking                tt      at most 2     dB    1.1971         0.8029   1.0888         0.91124  113%   met
peaking                ss      at most 2     dB    0.7915         1.2085   0.76204        1.238    102%   met
peaking                ff      at most 2     dB    1.873          0.12702  1.8893         0.11074  87%    met
peaking                worst   at most 2     dB    1.873 (ff)     0.12702  1.8893 (ff)    0.11074  87%    met
jitter                 tt      at most 4     ps    6.5769         -2.5769  6.6192         -2.6192         missed at 0.15 and 0.30 fF
jitter                 ss      at most 4     ps    4.5046         -0.5046  4.7128         -0.7128         missed at 0.15 and 0.30 fF
jitter                 ff      at most 4     ps    10.022         -6.022   10.51          -6.5099         missed at 0.15 and 0.30 fF
jitter                 worst   at most 4     ps    10.022 (ff)    -6.022   10.51 (ff)     -6.5099         missed at 0.15 and 0.30 fF
jitter_stretch         tt      at most 3     ps    6.5769         -3.5769  6.6192         -3.6192         stretch, missed at 0.15 and 0.30 fF
jitter_stretch         ss      at most 3     ps    4.5046         -1.5046  4.7128         -1.7128         stretch, missed at 0.15 and 0.30 fF
jitter_stretch         ff      at most 3     ps    10.022         -7.022   10.51          -7.5099         stretch, missed at 0.15 and 0.30 fF
jitter_stretch         worst   at most 3     ps    10.022 (ff)    -7.022   10.51 (ff)     -7.5099         stretch, missed at 0.15 and 0.30 fF
logic_bench            all     at most 0           not run                 not run                        not run [5]
logic_reset            all     at most 0           not run                 not run                        not run [5]
flow_setup_slack       all     at least 0    ns    not run                 not run                        not run [6]
flow_hold_slack        all     at least 0    ns    not run                 not run                        not run [6]
flow_derate            all     at least 5    %     not run                 not run                        not run [6]
flow_route_violations  all     at most 0           not run                 not run                        not run [6]
therm_steps            tt      at least 1          1              0        1              0               met
therm_steps            ss      at least 1          no figure [1]           no figure [2]                  no figure
therm_steps            ff      at least 1          no figure [3]           1              0               not a corner of the row
therm_steps            worst   at least 1          1 (tt)         0        1 (tt)         0               met
comparator_window      tt      at least 1.5        2.6148         1.1148   2.572          1.072    96%    met
comparator_window      ss      at least 1.5        2.6714         1.1714   2.6358         1.1358   97%    met
comparator_window      ff      at least 1.5        2.7941         1.2941   2.7694         1.2694   98%    met
comparator_window      worst   at least 1.5        2.6148 (tt)    1.1148   2.572 (tt)     1.072    96%    met
ramp_phase_step        tt      at most 0.06        0.03833        0.02167  0.03865        0.02135  99%    met
ramp_phase_step        ss      at most 0.06        0.02836        0.03164  0.0285         0.0315   100%   met
ramp_phase_step        ff      at most 0.06        0.05475        0.00525  0.05493        0.00507  97%    met
ramp_phase_step        worst   at most 0.06        0.05475 (ff)   0.00525  0.05493 (ff)   0.00507  97%    met
cycle_count            tt      at most 0           0              0        0              0               met
cycle_count            ss      at most 0           0              0        no figure [4]                  FAILS, no figure
cycle_count            ff      at most 0           0              0        0              0               met
cycle_count            worst   at most 0           0 (tt)         0        0 (tt)         0               FAILS, no figure at ss
correction_sign        tt      at most 0           0              0        0              0               met
correction_sign        ss      at most 0           0              0        no figure [4]                  FAILS, no figure
correction_sign        ff      at most 0           0              0        0              0               met
correction_sign        worst   at most 0           0 (tt)         0        0 (tt)         0               FAILS, no figure at ss
ring_restart           tt      at most 20    ns    1.258          18.742   1.28           18.72    100%   met
ring_restart           ss      at most 20    ns    1.679          18.321   1.712          18.288   100%   met
ring_restart           ff      at most 20    ns    0.9167         19.083   0.9301         19.07    100%   met
ring_restart           worst   at most 20    ns    1.679 (ss)     18.321   1.712 (ss)     18.288   100%   met
=====================  ======  ============  ====  =============  =======  =============  =======  =====  ===================================

[1] 0.15 fF run: no figure at ss, which is not a corner of the row

[2] 0.30 fF run: no figure at ss, which is not a corner of the row

[3] 0.15 fF run: no figure at ff, which is not a corner of the row

[4] 0.30 fF run at ss: 1 of 1 runs gave no value: at ss cwire=0.3f, the command of bench loop exited with 1: loop bench: no settling_mismatch_pct, the error is inside 20 ps for only 0 cycles at the end of the run, 10 needed; see build/margins/doubled-ss/spec/loop/ss_cwire_0.3f/command.log

[5] not run: a digital simulation in Icarus, which has no analog wire load

[6] not run: the OpenROAD flow of the controller, which has no analog wire load

.. margins table end

4. Causes
---------

With the doubled load every row has a figure at every corner except the
rows of the loop bench at ss, where the loop does not settle from the start
codes chosen for the lighter load (Section 4.3). Three rows fail at 0.30 fF
where they were met at 0.15 fF: model_agreement at tt and ff, and the loop
rows at ss, which have no figure. The jitter was already missed at 0.15 fF.
Every other row is met, and the least kept margin of those is 79%, in the
quadrature error. Every figure in this section comes from the schematic
netlists with cwire at 0.30 fF (build/margins/doubled-CORNER/spec) or from
the CI run of commit 3dedc5d at 0.15 fF, or from the loop model fitted to
block runs of those netlists where the row is a model row.

4.1 Rows that keep their margins
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ring slows by less than 1% with the doubled load, because the gate and
junction capacitance of the ring and converter devices is far larger than
0.15 fF a net. The highest frequency at ss falls from 4.383 to 4.354 GHz,
and 92% of its margin is kept, while the lowest frequency gains margin. The
ring bench's frequency at the preset codes falls by 0.4% to 0.8% (3.130 to
3.107 GHz at ss).

The quadrature error loses the most margin of these rows, 21% at ss
(1.749 to 2.015 degrees). The wire loads slow the edges of the ring and the
converters, so the same threshold offsets of the mismatch seeds move the
crossings by more time. The narrowest output pulse at ss falls from 47.08%
to 46.73% and keeps 83% of its margin. The peaking at ff rises from 1.873 to
1.889 dB, which leaves the least margin of any met row (0.11 dB against
2 dB). The comparator window, the ramp phase step, the band overlap, the
restart and the model's lock times move by less than 10% of their margins.

4.2 Steps bench at ss
~~~~~~~~~~~~~~~~~~~~~

The first margin run (commit 6c894ba) stopped in the thermometer case at
ss, whose operating point failed with "timestep too small" at node
xbias.enb after gmin and source stepping. The divider nodes were left to
the operating point with the dividers running, so their clocks stood
mid-cycle and their dynamic nodes hung on the shunt alone. The case now
holds the dividers at the standby run's state, and every deck of the other
cases is unchanged (failure note "Steps bench thermometer case fails its
operating point"). With the mend the steps bench at 0.15 fF gives the
figures of the CI run at tt, ss and ff, and the ss run of the table gives
46.73% and 1.712 ns. The tt run was made before the mend, whose effect on
the thermometer pulse at 0.15 fF is below 0.001 points.

4.3 Loop bench at ss
~~~~~~~~~~~~~~~~~~~~

The loop does not settle at ss within the 300 ns settling run. The run
starts from the ss preset codes (band 7, 18 legs), which follow the rules of
the closed-loop datasheet (Closed loop, Section 4) with 0.15 fF loads, and the first
decision adds leg 19 at 5.25 ns as before. With the doubled load the ring
bench gives 3.107 GHz at those codes against 3.130 GHz, about 24 MHz slower
and more than one leg step (18.3 MHz at ss), so vctrl climbs from 0.48 to
0.59 V, past vhigh (0.466 V). The second leg is held off for 128 reference
cycles, 320 ns, past the end of the run. The settling run starts with a
phase error of 152 ps and is never inside 20 ps for ten cycles, so the
bench gives no settling figure and stops. The first margin run at commit
6c894ba, which went on to the ten-cycle run, ended with a lock error of
109 ps. The cause is the start from codes chosen for the lighter load. A
part would run its own band search, so the start codes must be taken again
with the doubled load before the ss figures mean a lock. The loop bench
takes its codes from one table for every run and has no way to take them
for a changed load, so these rows stay without a figure at ss
(signoff/pending, margins_doubled_loads).

4.4 Model and loop benches at ff
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first margin run stopped both benches in the comparator fit at ff. The
low comparator decided 0 at each of the overdrives -8, +2, -2, +0.5 and
-0.5 mV, and the fit's list places an offset only between -8 and +2 mV.
Where the first list cannot place an offset, the fit now runs a second deck
with a list from -8 to +8 mV, which also loads the bench nets of the load
inverters, whose missing load made wider lists stop with "timestep too
small" at ff (failure note "Comparator fit cannot place the ff offset with
doubled wire loads"). The first deck is unchanged, so no figure at 0.15 fF
moves. At ff with 0.30 fF the wide deck places the low comparator at
+2.75 ± 0.75 mV and the high one at -1.25 ± 0.75 mV, against ±1.25 mV at
0.15 fF. An offset of a few millivolts is small beside the 330 mV window
between vhigh and vlow.

4.5 Model agreement at tt and ff
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the doubled load the settling run and the loop model part further.
At tt the settling run on fitted views leaves the 20 ps band at 58.9 ns and
the model at 34.4 ns, so the mismatch is 41.6% against 14.8% at 0.15 fF. At
ff the run takes 110.2 ns and the model 143.7 ns, 30.4% against 11.6%. Both
runs still lock (4.9 ps at tt and 1.8 ps at ff). The model and the views
share the block fit, so a block model departs from its transistors, as at
ss with 0.15 fF (design failure note "Loop model does not settle beside
the ss transistor run", and signoff/pending, model_agreement). The cause was not found in these runs.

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

Both runs were made by ``make margins MARGIN_JOBS=5`` at commit 6c894ba, on
the schematic netlists that xschem writes into build/cells and the
hand-written levels spice/vco.sp and spice/pll_core.sp. The tree held no
result of a signoff run, so the target first ran the benches with cwire at
0.15 fF into their own folder and then with 0.30 fF, one run after the other
and each with five simulations at a time. Every ngspice run uses one thread,
and every seed is fixed. The command of each run was::

    signoff sim signoff/devon_quad.toml ring quadrature steps model loop window ramp \
        --corner tt,ss,ff --at cwire=0.15f --out build/margins/nominal -j 5
    signoff sim signoff/devon_quad.toml ring quadrature steps model loop window ramp \
        --corner tt,ss,ff --at cwire=0.3f --out build/margins/doubled -j 5

The runs are listed in the following table.

=======  =====  =====================================  =========
Run      cwire  Figures                                Wall time
=======  =====  =====================================  =========
0.15 fF  0.15f  build/margins/nominal/spec/values.csv  49.8 min
0.30 fF  0.3f   build/margins/doubled/spec/values.csv  38.9 min
=======  =====  =====================================  =========

The whole target took 88.7 minutes of wall time and 410 minutes of CPU
(408 user, 2 system) for both runs. The 0.30 fF run is shorter because
four of its runs stopped early (Section 4). The rows of the logic bench
and of the OpenROAD flow are not run with doubled loads, because a digital
simulation and the flow carry no analog wire load.

2.1 Default unchanged
~~~~~~~~~~~~~~~~~~~~~

A run without --at must give the CI figures exactly. The ring, ramp, steps
and quadrature benches were run at tt with ``signoff sim ... --corner tt``
and no --at, once on a copy of commit 53d71d9, before cwire became a
parameter, and once at commit 6c894ba. Every printed figure is the same, as
is every deck that the steps bench writes, and the decks of both runs hold
``.param cwire=0.15f`` once. The 0.15 fF run of the margins, which sets
cwire through the header, gives the same figures at tt. They are listed in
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

The runs without --at are in build/baseline_src/build/before_tt (53d71d9)
and build/check/after_tt (6c894ba). At the other corners the 0.15 fF run
gives the figures of the CI run of commit dff0a0a (devon-quad README,
Section 2).

2.2 Doubled load in force
~~~~~~~~~~~~~~~~~~~~~~~~~

The 0.30 fF value was read back from the decks of the doubled run at tt.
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

The table below is generated by tools/margins.py from build/margins/nominal/spec/values.csv (signoff sim with --at cwire=0.15f at commit 6c894ba) and build/margins/doubled/spec/values.csv (signoff sim with --at cwire=0.3f at commit 6c894ba). Every figure comes from the schematic netlists with estimated wire loads, or from the loop model fitted to block runs of them where the row is a model row. A margin is the distance to the limit in the row's unit, positive when the limit is met, and Kept is the share of the 0.15 fF margin left at 0.30 fF. The worst line of a row is taken over the row's own corners.

=====================  ======  ============  ====  ============  =======  =============  =======  ====  ================
Row                    Corner  Limit         Unit  0.15 fF       Margin   0.30 fF        Margin   Kept  Doubled loads
=====================  ======  ============  ====  ============  =======  =============  =======  ====  ================
range_low              tt      at most 2     GHz   1.3842        0.61583  1.3737         0.62627  102%  met
range_low              ss      at most 2     GHz   1.2563        0.74366  1.2446         0.7554   102%  met
range_low              ff      at most 2     GHz   1.4622        0.53785  1.4542         0.54582  101%  met
range_low              worst   at most 2     GHz   1.4622 (ff)   0.53785  1.4542 (ff)    0.54582  101%  met
range_high             tt      at least 4    GHz   5.5497        1.5497   5.5203         1.5203   98%   met
range_high             ss      at least 4    GHz   4.3833        0.38327  4.3539         0.35388  92%   met
range_high             ff      at least 4    GHz   6.3731        2.3731   6.3472         2.3472   99%   met
range_high             worst   at least 4    GHz   4.3833 (ss)   0.38327  4.3539 (ss)    0.35388  92%   met
band_overlap           tt      at least 10   %     47.321        37.321   47.307         37.307   100%  met
band_overlap           ss      at least 10   %     42.133        32.133   42.131         32.131   100%  met
band_overlap           ff      at least 10   %     51.565        41.565   51.561         41.561   100%  met
band_overlap           worst   at least 10   %     42.133 (ss)   32.133   42.131 (ss)    32.131   100%  met
quadrature_error       tt      at most 3     deg   1.4004        1.5996   1.5765         1.4235   89%   met
quadrature_error       ss      at most 3     deg   1.7485        1.2515   2.0149         0.9851   79%   met
quadrature_error       ff      at most 3     deg   1.1931        1.8069   1.3143         1.6857   93%   met
quadrature_error       worst   at most 3     deg   1.7485 (ss)   1.2515   2.0149 (ss)    0.9851   79%   met
min_pulse              tt      at least 45   %     47.48         2.48     no figure [1]                 FAILS, no figure
min_pulse              ss      at least 45   %     47.08         2.08     no figure [1]                 FAILS, no figure
min_pulse              ff      at least 45   %     48.04         3.04     no figure [1]                 FAILS, no figure
min_pulse              worst   at least 45   %     47.08 (ss)    2.08     no figure [1]                 FAILS, no figure
lock_typical           tt      at most 20    ps    9.661         10.339   no figure [2]                 FAILS, no figure
lock_typical           ss      at most 20    ps    8.2117        11.788   no figure [2]                 no figure
lock_typical           ff      at most 20    ps    0.46084       19.539   no figure [2]                 no figure
lock_typical           worst   at most 20    ps    9.661 (tt)    10.339   no figure [2]                 FAILS, no figure
lock_corners           tt      at most 20    ps    9.661         10.339   no figure [2]                 FAILS, no figure
lock_corners           ss      at most 20    ps    8.2117        11.788   no figure [2]                 FAILS, no figure
lock_corners           ff      at most 20    ps    0.46084       19.539   no figure [2]                 FAILS, no figure
lock_corners           worst   at most 20    ps    9.661 (tt)    10.339   no figure [2]                 FAILS, no figure
reference_spur         tt      at most -35   dBc   -42.385       7.385    no figure [2]                 FAILS, no figure
reference_spur         ss      at most -35   dBc   -54.041       19.041   no figure [2]                 FAILS, no figure
reference_spur         ff      at most -35   dBc   -37.109       2.1093   no figure [2]                 FAILS, no figure
reference_spur         worst   at most -35   dBc   -37.109 (ff)  2.1093   no figure [2]                 FAILS, no figure
power                  tt      at most 20    mW    0.86718       19.133   no figure [2]                 FAILS, no figure
power                  ss      at most 20    mW    0.80056       19.199   no figure [2]                 no figure
power                  ff      at most 20    mW    0.85551       19.144   no figure [2]                 no figure
power                  worst   at most 20    mW    0.86718 (tt)  19.133   no figure [2]                 FAILS, no figure
model_agreement        tt      at most 20    %     14.842        5.1577   no figure [2]                 FAILS, no figure
model_agreement        ss      at most 20    %     522.43        -502.43  no figure [2]                 FAILS, no figure
model_agreement        ff      at most 20    %     11.582        8.4183   no figure [2]                 FAILS, no figure
model_agreement        worst   at most 20    %     522.43 (ss)   -502.43  no figure [2]                 FAILS, no figure
relock_time            tt      at most 600   ns    423           177      no figure [3]                 FAILS, no figure
relock_time            ss      at most 600   ns    239           361      no figure [3]                 FAILS, no figure
relock_time            ff      at most 600   ns    415           185      no figure [3]                 FAILS, no figure
relock_time            worst   at most 600   ns    423 (tt)      177      no figure [3]                 FAILS, no figure
cold_lock_time         tt      at most 20    us    7.3852        12.615   no figure [3]                 FAILS, no figure
cold_lock_time         ss      at most 20    us    8.121         11.879   no figure [3]                 FAILS, no figure
cold_lock_time         ff      at most 20    us    9.4492        10.551   no figure [3]                 FAILS, no figure
cold_lock_time         worst   at most 20    us    9.4492 (ff)   10.551   no figure [3]                 FAILS, no figure
bandwidth_low          tt      at least 5    MHz   7.7327        2.7327   no figure [3]                 FAILS, no figure
bandwidth_low          ss      at least 5    MHz   7.2414        2.2414   no figure [3]                 FAILS, no figure
bandwidth_low          ff      at least 5    MHz   7.8955        2.8955   no figure [3]                 FAILS, no figure
bandwidth_low          worst   at least 5    MHz   7.2414 (ss)   2.2414   no figure [3]                 FAILS, no figure
bandwidth_high         tt      at most 12    MHz   8.645         3.355    no figure [3]                 FAILS, no figure
bandwidth_high         ss      at most 12    MHz   9.5243        2.4757   no figure [3]                 FAILS, no figure
bandwidth_high         ff      at most 12    MHz   9.1908        2.8092   no figure [3]                 FAILS, no figure
bandwidth_high         worst   at most 12    MHz   9.5243 (ss)   2.4757   no figure [3]                 FAILS, no figure
peaking                tt      at most 2     dB    1.1971        0.8029   no figure [3]                 FAILS, no figure
peaking                ss      at most 2     dB    0.7915        1.2085   no figure [3]                 FAILS, no figure
peaking                ff      at most 2     dB    1.873         0.12702  no figure [3]                 FAILS, no figure
peaking                worst   at most 2     dB    1.873 (ff)    0.12702  no figure [3]                 FAILS, no figure
jitter                 tt      at most 4     ps    6.5769        -2.5769  no figure [3]                 FAILS, no figure
jitter                 ss      at most 4     ps    4.5046        -0.5046  no figure [3]                 FAILS, no figure
jitter                 ff      at most 4     ps    10.022        -6.022   no figure [3]                 FAILS, no figure
jitter                 worst   at most 4     ps    10.022 (ff)   -6.022   no figure [3]                 FAILS, no figure
jitter_stretch         tt      at most 3     ps    6.5769        -3.5769  no figure [3]                 FAILS, no figure
jitter_stretch         ss      at most 3     ps    4.5046        -1.5046  no figure [3]                 FAILS, no figure
jitter_stretch         ff      at most 3     ps    10.022        -7.022   no figure [3]                 FAILS, no figure
jitter_stretch         worst   at most 3     ps    10.022 (ff)   -7.022   no figure [3]                 FAILS, no figure
logic_bench            all     at most 0           not run                not run                       not run [4]
logic_reset            all     at most 0           not run                not run                       not run [4]
flow_setup_slack       all     at least 0    ns    not run                not run                       not run [5]
flow_hold_slack        all     at least 0    ns    not run                not run                       not run [5]
flow_derate            all     at least 5    %     not run                not run                       not run [5]
flow_route_violations  all     at most 0           not run                not run                       not run [5]
therm_steps            tt      at least 1          1             0        no figure [2]                 FAILS, no figure
therm_steps            ss      at least 1          1             0        no figure [2]                 no figure
therm_steps            ff      at least 1          1             0        no figure [2]                 no figure
therm_steps            worst   at least 1          1 (tt)        0        no figure [2]                 FAILS, no figure
comparator_window      tt      at least 1.5        2.6148        1.1148   2.572          1.072    96%   met
comparator_window      ss      at least 1.5        2.6714        1.1714   2.6358         1.1358   97%   met
comparator_window      ff      at least 1.5        2.7941        1.2941   2.7694         1.2694   98%   met
comparator_window      worst   at least 1.5        2.6148 (tt)   1.1148   2.572 (tt)     1.072    96%   met
ramp_phase_step        tt      at most 0.06        0.03833       0.02167  0.03865        0.02135  99%   met
ramp_phase_step        ss      at most 0.06        0.02836       0.03164  0.0285         0.0315   100%  met
ramp_phase_step        ff      at most 0.06        0.05475       0.00525  0.05493        0.00507  97%   met
ramp_phase_step        worst   at most 0.06        0.05475 (ff)  0.00525  0.05493 (ff)   0.00507  97%   met
cycle_count            tt      at most 0           0             0        no figure [2]                 FAILS, no figure
cycle_count            ss      at most 0           0             0        no figure [2]                 FAILS, no figure
cycle_count            ff      at most 0           0             0        no figure [2]                 FAILS, no figure
cycle_count            worst   at most 0           0 (tt)        0        no figure [2]                 FAILS, no figure
correction_sign        tt      at most 0           0             0        no figure [2]                 FAILS, no figure
correction_sign        ss      at most 0           0             0        no figure [2]                 FAILS, no figure
correction_sign        ff      at most 0           0             0        no figure [2]                 FAILS, no figure
correction_sign        worst   at most 0           0 (tt)        0        no figure [2]                 FAILS, no figure
ring_restart           tt      at most 20    ns    1.258         18.742   no figure [1]                 FAILS, no figure
ring_restart           ss      at most 20    ns    1.679         18.321   no figure [1]                 FAILS, no figure
ring_restart           ff      at most 20    ns    0.9167        19.083   no figure [1]                 FAILS, no figure
ring_restart           worst   at most 20    ns    1.679 (ss)    18.321   no figure [1]                 FAILS, no figure
=====================  ======  ============  ====  ============  =======  =============  =======  ====  ================

[1] 0.30 fF run: 1 of 3 runs gave no value: at ss cwire=0.3f, the command of bench steps exited with 1: steps bench failed: therm: ngspice exited with 1; see build/margins/doubled/spec/steps/ss_cwire_0.3f/command.log

[2] 0.30 fF run: 2 of 3 runs gave no value: at ss cwire=0.3f, the command of bench loop exited with 1: loop bench: no settling_mismatch_pct, the error is inside 20 ps for only 0 cycles at the end of the run, 10 needed; see build/margins/doubled/spec/loop/ss_cwire_0.3f/command.log

[3] 0.30 fF run: 1 of 3 runs gave no value: at ff cwire=0.3f, the command of bench model exited with 1: model bench failed: comparator never decided both ways; see build/margins/doubled/spec/model/ff_cwire_0.3f/command.log

[4] not run: a digital simulation in Icarus, which has no analog wire load

[5] not run: the OpenROAD flow of the controller, which has no analog wire load

.. margins table end

4. Causes
---------

signoff keeps a row's figures only when every corner gave one, so a bench
that stops at one corner leaves its rows without a figure at all three. Of
the rows with figures at 0.30 fF none fails. Four runs of the 0.30 fF run
stopped, and their rows have no figure: the steps bench at ss, the loop
bench at ss and ff, and the model bench at ff. The figures of the corners
that did run are taken from their command logs below, so that the margins
can still be read. Every figure in this section comes from the schematic
netlists with cwire at 0.30 fF, in build/margins/doubled/spec, or at
0.15 fF in build/margins/nominal/spec, or from the loop model fitted to
block runs of those netlists where the row is a model row.

4.1 Rows with figures
~~~~~~~~~~~~~~~~~~~~~

The ring slows by less than 1% with the doubled load, because the gate and
junction capacitance of the ring and converter devices is far larger than
0.15 fF a net. The highest frequency at ss falls from 4.383 to 4.354 GHz,
and 92% of its margin is kept, while the lowest frequency gains margin. The
ring bench's frequency at the preset codes falls by 0.4% to 0.8% (3.130 to
3.107 GHz at ss).

The quadrature error loses the most margin of these rows, 21% at ss
(1.749 to 2.015 degrees). The wire loads slow the edges of the ring and the
converters, so the same threshold offsets of the mismatch seeds move the
crossings by more time. The comparator window, the ramp phase step and the
band overlap move by less than 5% of their margins. The ramp phase step at
ff keeps 97% of its margin, which was already small (0.0051 against
0.0053 UI).

4.2 Steps bench at ss
~~~~~~~~~~~~~~~~~~~~~

The standby and restart cases ran at ss (narrowest pulse 48.19%, restart
from discharged nodes 1.712 ns, against 48.45% and 1.679 ns at 0.15 fF).
The thermometer case, which starts from the node voltages that the standby
run leaves, stopped in its operating point with "timestep too small" at
node xbias.enb after gmin and source stepping had failed (therm.log). This
is a failure of the bench deck to converge, not a missed pulse. At tt and
ff the narrowest pulse is 47.23% and 47.83% (47.48% and 48.04% at 0.15 fF),
and the slowest restart 1.28 ns and 0.930 ns, so min_pulse keeps about 90%
of its margin at those corners.

The deck's start was mended afterwards, and the thermometer case now holds
the dividers at the standby run's state (design failure note "Steps bench
thermometer case fails its operating point"). A rerun of the steps bench
alone at ss with 0.30 fF gives a narrowest pulse of 46.73% and a slowest
restart of 1.712 ns, against 47.08% and 1.679 ns at 0.15 fF, so min_pulse
keeps 83% of its margin at ss. The table above is from the run before the
mend.

4.3 Loop bench at ss
~~~~~~~~~~~~~~~~~~~~

The loop does not settle at ss within the 300 ns settling run. The run
starts from the ss preset codes (band 7, 18 legs), which the band search
chose with 0.15 fF loads, and the first decision adds leg 19 at 5.25 ns as
before. With the doubled load the ring bench gives 3.107 GHz at those
codes against 3.130 GHz, about 24 MHz slower and more than one leg step
(18.3 MHz at ss), so vctrl climbs from 0.48
to 0.59 V, past vhigh (0.466 V). The second leg is held off for 128
reference cycles, 320 ns, past the end of the run. The phase error falls
only from 196 to 109 ps, and the lock error is 109 ps against 8.2 ps at
0.15 fF. The bench then stops, because the shift of the first reference
edge that the ten-cycle run would need (-112.3 ps) lies outside its range
of -100 to 1100 ps. The cause is the start from codes chosen for the lighter
load. A part would run its own band search, and the presets must be taken
again from a band search with the doubled load before the ss figures mean
a lock.

4.4 Model and loop benches at ff
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Both benches stop in the block fit at ff, in the comparator deck. The low
comparator decided 0 at each of the overdrives -8, +2, -2, +0.5 and
-0.5 mV, so its offset lies above +2 mV (1.25 ± 0.75 mV at 0.15 fF), and
the deck's list places an offset only between -8 and +2 mV. The decision
delay grows by 11% to 12% at tt and ss (308 to 341 ps at tt). An offset of a
few millivolts is small beside the 330 mV window between vhigh and vlow, so
the comparator still serves the loop, but the fit cannot place it and no
model or loop figure is made at ff. A separate run of the comparator deck
at ff with a wider list of overdrives stopped with "timestep too small" at
node vhigh, so the offset at 0.30 fF was not measured.

4.5 Figures of the corners that ran
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The loop and model figures of the corners that completed are listed in the
following table, from the command logs of build/margins/doubled/spec and
build/margins/nominal/spec. They do not stand in for the rows, which have
no figure.

==============================  ====  ======  =======  =======
Figure                          Unit  Corner  0.15 fF  0.30 fF
==============================  ====  ======  =======  =======
loop.lock_error_ps              ps    tt      9.661    4.897
loop.lock_error_ps              ps    ss      8.212    109.0
loop.settling_mismatch_pct      %     tt      14.84    41.56
loop.spur_dbc                   dBc   tt      -42.39   -49.56
loop.power_mw                   mW    tt      0.8672   0.8827
loop.count_errors                     tt      0        0
loop.sign_errors                      tt      0        0
loop.therm_steps                      tt      1        1
model.relock_ns                 ns    tt      423      411
model.relock_ns                 ns    ss      239      439
model.cold_lock_us              us    tt      7.385    7.369
model.cold_lock_us              us    ss      8.121    8.914
model.bandwidth_min_mhz         MHz   tt      7.733    8.037
model.bandwidth_min_mhz         MHz   ss      7.241    7.451
model.bandwidth_max_mhz         MHz   tt      8.645    8.488
model.bandwidth_max_mhz         MHz   ss      9.524    8.872
model.peaking_db                dB    tt      1.197    1.089
model.peaking_db                dB    ss      0.792    0.762
model.jitter_ps                 ps    tt      6.577    6.619
model.jitter_ps                 ps    ss      4.505    4.713
==============================  ====  ======  =======  =======

At tt the loop locks closer with the doubled load, and the settling run on
fitted views takes 58.9 ns against the model's 34.4 ns, so model_agreement
would be missed there (41.6% against 20%). The cause of that difference was
not found in these runs. The model rows keep their margins at tt and ss,
and the relock at ss lengthens from 239 to 439 ns, within 600 ns. The
jitter was already over its limit at 0.15 fF at every corner and rises by
0.6% at tt and 4.6% at ss.

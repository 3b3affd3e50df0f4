.. ----------------------------------------------------------------------------
.. model.rst: real-number loop model and its bench
.. ----------------------------------------------------------------------------

Loop model
==========

1. Design
---------

The loop model is a set of real-number SystemVerilog block models (model/)
wired around the controller's own RTL (rtl/) in loop_model. It runs in
Icarus. Every block model reads its parameters from one package,
model_params, which the model bench writes for each corner from block
simulations of the schematic netlists at that corner. The model holds no
fitted value of its own.

The model is event driven. The ring integrates its phase between events at
a constant frequency and schedules the next feedback edge from it, so
feedback edges fall at the exact time the phase reaches them. An event is
any change of the codes, vctrl, the proportional current or an enable. The
loop capacitor integrates its current in steps that move vctrl by at most
1 mV, and in one step from the start to the end of each pump pulse. A cold
run, which the bench watches to 18 to 28 µs after reset release, takes 4 to
11 s of CPU, and a relock run with eight standby cycles takes 12 to 23 s
(signoff sim model at tt, ss and ff, commit 3335801).

2. Block models
---------------

The equations of the block models and the simulation that fits each are
given below. S is the tail current at the nominal band (the corner's preset
band from bench/loop/presets.csv), gain is the band's current ratio against
it, and F is the ring's frequency against its vtop current.

============  ============================================================  ===========================
Block         Model                                                         Fitted from
============  ============================================================  ===========================
ring          f = F(gain[band] · S(legs, vctrl, pull)) · D(T) · (1 + s),    ring_current, tail, drift
              with log F a cubic in log I, extended along its end slopes,
              started RESTART after osc_en and the bias are both up; s is
              a shift that a testbench sets (0 otherwise)
tail          S = S16 + ΔS_legs(n) + ΔS_fine(vctrl) + ΔS_prop(pull)         tail
              + ΔS_rise, each a table, and gain[band] at the ring's own
              vtop
leg ramp      n_eff → n with time constant RAMP_TAU while ramp is high,     tail (AC, ramp high)
              at once while low
ramp rise     ΔS_rise = R(n_r) · exp(−(t − t_r)/RAMP_TAU) while ramp is     tail (transient, ramp
              high, 0 while low, with t_r the rise of ramp and n_r the      rising)
              legs at that time
divider       fb rises at the fourth I tap edge after release, toggles      divider
              every four, DIVIDER_DELAY after the edge
cp_int        I = en · (up · I_up(code, vctrl) − dn · I_dn(code, vctrl)     pumps, detector
              + up · dn · Q_0(code) / PFD_RESET)
cp_prop       pull = en · (up · I_Pup(code) − dn · I_Pdn(code))             pumps, detector
pfd           up on ref, dn on fb, both cleared PFD_RESET after the         pfd
              second, and window high when fb − ref lies within
              −WINDOW_LEAD to WINDOW_LAG, low after a missed edge
comparator    out = (inp − inn > OFFSET), sampled on the rising             comparator
              reference edge, COMPARATOR_DELAY later
loop_filter   C_I dv/dt = I + leak(v) + park · (VMID − v)/PARK_RESISTANCE   standby
bias          ready BIAS_START after bias_en, cleared at once               bias
============  ============================================================  ===========================

A standby of a millisecond is jumped by loop_filter's hold_for task, which
integrates the leakage in 1 µs steps with the pumps off and park open.

When ramp rises (at the first Locked after reset or standby) the bypass of
the tail's ramp filter opens and the booster switches off, and their charge
moves the ramp node. The tail current steps and then returns with the ramp
filter's time constant. R(n) is measured at the nominal band and vmid at 0,
8, 16, 24 and 31 legs and is taken as a line in the leg count between them,
as ΔS_legs is. The steps fitted by the model bench are given below in µA,
with the frequency step at the band nearest 3.2 GHz, 16 legs and vmid
(model bench of the CI run of commit f50282b, schematic netlists). The ramp
filter's bypass opens before the booster is cut, so the steps are within
0.5 µA at every count (Ring oscillator, Section 1.1).

=====================  =========  =========  =========
R(n)                   tt         ss         ff
=====================  =========  =========  =========
0 legs                 -0.11      -0.06      -0.25
8 legs                 -0.12      -0.02      -0.42
16 legs                -0.02      +0.06      -0.25
24 legs                +0.08      +0.11      +0.01
31 legs                +0.15      +0.14      +0.23
16 legs (MHz)          -0.07      +0.23      -1.02
=====================  =========  =========  =========

The integral pump's tables run from 40 mV below ground to at least 25 mV
above the supply in 20 mV steps, so the model's pump loses its current near
the rails as the cell does. In the same run the up current at code 2 was
41.0 µA at vmid, 16.1 µA 40 mV below the supply and 8.7 µA 20 mV below it
at tt (36.4, 11.4 and 6.0 µA at ss, 44.3, 20.9 and 11.6 µA at ff).

D(T) is the ring's fixed-code drift, the frequency at temperature T against
that at the corner's own temperature Tc, written as
1 + RING_DRIFT_LINEAR · (T − Tc) + RING_DRIFT_SQUARE · (T − Tc)². It is 1 at
Tc, where every other run of the bench is made. The temperature is a
variable of loop_model (temperature), which starts at CORNER_TEMPERATURE and
which only a testbench changes. No other block model follows it. The loop
bench and the logic bench write no drift, so their ring does not follow the
temperature.

Q_0 is the charge that one compare at zero skew leaves on vctrl in the
detector deck, less the DC mismatch of I_up and I_dn over the reset pulse,
which the tables already carry. It is placed while up and dn overlap, so the
loop model settles at the static phase error that cancels it, as the
transistor loop does. I_Pup and I_Pdn are the DC currents of the pumps deck
scaled by the ratio of the detector's pulse currents to them. Both are
measured at codes 0 and 7 and at the corner's preset code, and taken as a
line in the code between those.

The detector gave the figures below at each corner's preset code, in the
loop bench runs of the closed-loop datasheet, Section 7.5 (schematic
netlists). The pulse ratios are against the DC currents of the pumps deck.

====================================  ==============  ==============  ==============
Figure                                tt              ss              ff
====================================  ==============  ==============  ==============
Preset code                           2               4               1
Q_0 (fC)                              0.111           0.299           0.078
Integral pulse current, up / dn (µA)  42.0 / 41.7     48.8 / 51.4     35.4 / 36.5
Proportional pulse ratio, up / dn     0.988 / 1.016   0.996 / 1.029   1.018 / 0.997
====================================  ==============  ==============  ==============

3. Block simulations
--------------------

bench/model/run.py writes and runs each deck in the run folder, on the
schematic netlists of the corner, and fails on an ngspice abort or a missing
or garbled waveform. The decks are listed below.

=============  ==============================================================
Deck           What it runs
=============  ==============================================================
ring_current   vco with its tail, bias and output loads at 16 legs and vctrl
               at vmid, started from standby at band 4, then six levels of
               band and current drawn from iprop (0.11 to 1.9 mA of vtop
               current at tt), with the vtop current taken as the sum of
               the band switches' drain currents, run with the loop deck's
               cshunt and maximum step (6 ps at ss, 3 ps at ff), and at tt
               with 5 ps, since 6 ps stops this deck there
tail           ring_tail with every band against vtop, then vtop loaded
               by the tangent of the ring's vtop line at its 3.2 GHz
               current (a source at the intercept behind the slope): vctrl
               from 0 to vdd, 0 to 31 legs, ±100 µA drawn from iprop, the
               AC response from iprop and from a leg with ramp high, and at
               0, 8, 16, 24 and 31 legs a transient from the operating
               point in which ramp rises with a 30 ps edge
pumps          cp_int into a swept vctrl and cp_prop into a real tail, held
               in up and in dn, at every pump code, with vctrl swept 40 mV
               past both rails, where the pump current reverses
detector       pll_core with vctrl held at 0.45 vdd, iprop on a real tail,
               the reference through the loop deck's driver and divclk from
               an ideal clock 25 ps a cycle slow, at codes 0 and 7 and the
               preset code. Each cycle gives the charge into vctrl and out
               of iprop at one skew (fb − ref at vdd/2, from −66 to +85 ps at
               ss), and a line on each side of zero skew gives the pulse
               currents and the charge at zero skew
standby        every device on vctrl in standby (pump off, tail off, both
               comparators, park open), and a closed park switch against the
               threshold ladder
pfd            the PFD and its pump gate loads at skews of 0 and ±40 to
               ±250 ps
divider        div2_tspc, an inverter and two div2_static at 4 GHz
comparator     both comparators at 400 MHz with overdrives of ±8, ±2 and
               ±0.5 mV
bias           bias_cgm enabled from discharged nodes
drift          vco with its tail, bias and output loads at the preset band,
               16 legs and vctrl at vmid, one transient at each of −40, 25
               and 125 °C (and at the corner's temperature if it is none of
               these), each from its own operating point, with the frequency
               taken over the last six periods of a 2 ns start
=============  ==============================================================

Decks that need nothing from each other run side by side, with at most four
ngspice or Icarus processes at once. The tail, pumps and detector decks hold
vtop at a point of the ring's fit, so they follow ring_current, while the
other blocks run beside it. The detector runs one deck for each code
(detector_code0 and so on) and the drift one deck for each temperature
(drift_0 and so on). Each of these transients starts from its own operating
point, so its table is the same as in a deck shared with the others. Where
one of them stops, all of them run again mended.

The step R(n) of each ramp transient is the amplitude of a decay with
RAMP_TAU (from the AC response) fitted to the tail current from 5 to 40 ns
after the edge, against the mean current over the 10 ns before it. The
switching settles within about 2 ns.

The drift deck keeps the corner's process, supply and passives, so only the
temperature moves. The quadratic D(T) passes through its three points.

The ring check compares the model's frequency, from the tail's DC tables
and the ring's fit, with the ring_current levels that draw no more from
iprop than the tail's table covers. The restart time is taken where a ring
running at once at the first level's frequency would give the same last
edge of that level, counting edges from the first rise after the I tap's
first fall, since the tap rises once as the hold pattern is set up.

4. Assertions
-------------

loop_model counts every broken rule into errors, which the testbench
prints. The rules are listed below.

===============================  ===========================================
Rule                             Check
===============================  ===========================================
thermometer shape                therm is ones from bit 0 at every change
one leg per decision             the leg count moves by at most one while
                                 the pumps are enabled
hold-off                         steps at least 128 reference cycles apart
                                 before the first Locked and 1.4 µs after
band fixed while tracking        band does not change while pump_en is high
outputs gated until Locked       out_en rises only with or after Locked
                                 since the last reset or standby entry
pumps off without a reference    pump_en is low 1 ps after ref_lost rises
vctrl within the supply          −1 mV < vctrl < vdd + 1 mV at every change
===============================  ===========================================

5. Bench
--------

The bench is the command `python3 bench/model/run.py model`. After the
block simulations and the fit it runs loop_tb in Icarus as follows. The runs
of items 1, 2 and 4 are made side by side, and then those of item 3 run
beside the sweep and the noise budget.

1. Cold start from reset at references of 250, 300, 350, 400, 450 and
   500 MHz, band search and gain calibration included. From the first
   Locked the run goes on for 4 µs and until tracking has settled (no
   hold-off running and both comparators quiet for 256 reference cycles),
   where the codes are read, and at least until a locked hold-off and three
   RAMP_TAU have passed. The watch therefore covers the rise of ramp and
   the first ramped leg step after it. The Locked drops in the watch are
   counted, and a run that ends with Locked low fails the bench.
2. Relock at 250 and 500 MHz. Eight times in one run, the loop enters
   standby, holds for 1 ms (1 µs simulated, the rest jumped), and leaves
   standby with the first feedback edge after release moved later by k/8
   of a reference period, k = 0 to 7, so that the PFD starts from eight
   phase errors.
3. Relock with vctrl next to a threshold, at 250 and 500 MHz, once with
   vctrl at 0.69 vdd (below vhigh) and once at 0.26 vdd (above vlow). From
   the cold lock the ring's shift s moves slowly, over 2 µs a pass, until
   the mean of vctrl over 64 reference cycles lies within 0.5 mV of that
   value, at the codes of the lock. Sixteen times in one run, the thermometer
   settles, the lock point is set again, the loop enters standby for 1.5 µs
   and leaves it with the first feedback edge moved later by k/16 of a
   reference period, k = 0 to 15. Each relock is timed from the exit to
   the first Locked and to the last rise of Locked before the next standby
   entry (or the settled end after the last), a Locked that holds, and the
   Locked drops between the two are counted. A standby entered more than
   1 mV from the value or unlocked, or a relock that has no Locked that
   holds, withholds the figures of that side.
4. A reference phase step of 20 ps at 400 MHz, 6 µs after Locked, with
   every edge recorded for 420 reference cycles.
5. A temperature sweep at 400 MHz from a lock at one end of the range, at a
   fifth of the rate that the tracking can follow (Tracking window and leg
   ramp, Section 5).

The bandwidth and peaking come from the linear loop
G(s) = (1/N)(K_P/s + K_I/s²) at the band, legs, pump code and vctrl that
the model settled on at each reference. K_P is the slope of the ring
frequency against the current drawn from iprop, times the proportional
pump's current, and K_I = K_VV · I_I / C_I with K_VV and I_I taken at the
same point. The proportional mirror's pole lies above 8 GHz at every
corner, so it is left out. The step run checks the linear loop against the
model: the phase error after the step is compared, edge by edge, with
that of the linear loop from the same gains.

The figures that the bench prints are defined below.

=========================  ======================================================
Figure                     Definition
=========================  ======================================================
cold_lock_us               worst time from reset release to the last rise of
                           Locked in the watch over the six references (Locked
                           is high from that rise to the end of the watch)
cold_first_lock_us         latest first Locked after reset release over the six
                           references
cold_locked_drops          falling edges of Locked after the first Locked, summed
                           over the six references
cold_lock_F_us             cold_lock_us at the reference of F MHz alone
relock_ns                  worst time from standby exit to the first Locked over
                           both references and eight phases
relock_vhigh_ns            worst time from standby exit to a Locked that holds
                           over both references and sixteen phases, vctrl held
                           at 0.69 vdd at standby entry (item 3)
relock_vhigh_first_ns      worst time from standby exit to the first Locked in
                           the same runs
relock_vhigh_drops         Locked drops between the first Locked and the one
                           that holds, summed over the same runs
relock_vlow_ns             as relock_vhigh_ns, vctrl held at 0.26 vdd
relock_vlow_first_ns       as relock_vhigh_first_ns, at 0.26 vdd
relock_vlow_drops          as relock_vhigh_drops, at 0.26 vdd
bandwidth_min_mhz          least -3 dB bandwidth of the linear loop over the six
                           references
bandwidth_max_mhz          greatest of the same
peaking_db                 greatest closed-loop peaking over the six references
step_mismatch_pct          largest difference between the model's phase error
                           after the step and the linear loop's, in percent of
                           the step
assertion_failures         broken rules over every model run
jitter_ps                  the noise budget's estimate (model/noise_budget.py)
                           at the 400 MHz codes and gains
fmin_band0_ghz             fitted frequency at band 0, no legs, vctrl at vlow
fmax_band15_ghz            fitted frequency at band 15, 31 legs, vctrl at vhigh
kvv_mhz_per_v              K_VV at the band nearest 3.2 GHz, 16 legs, vmid
leg_step_mhz               frequency step from 16 to 17 legs there
ramp_rise_ua               R(16), the tail's step when ramp rises at 16 legs
ramp_rise_mhz              the frequency step of R(16) at the band nearest
                           3.2 GHz, 16 legs and vmid
kick_mhz                   K_P there, pump code 2
ring_check_error_pct       largest error of the fitted ring against the
                           ring_current levels
drift_cold_pct             D(−40 °C) − 1, in percent
drift_hot_pct              D(125 °C) − 1, in percent
drift_span_pct             highest less lowest of D at −40, 25 and 125 °C, in
                           percent of D(25 °C)
leg_share_min_pct          smallest leg step over the thermometer at the nominal
                           band and vmid, in percent of the frequency
sweep_followable_c_per_us  rate of temperature at which the steepest drift moves
                           the ring by one smallest leg step a locked hold-off
sweep_rate_c_per_us        rate of the sweep, a fifth of the above
sweep_from_c               temperature at which the sweep locks and ends
sweep_to_c                 far end of the sweep
sweep_us                   time from the start of the sweep to the end of its
                           watch, two hold-offs after the temperature stops
sweep_locked_drops         falling edges of Locked in that time, and one more if
                           Locked was low at its start
sweep_leg_steps            thermometer changes in that time
sweep_legs_low             fewest legs on in that time
sweep_legs_high            most legs on in that time
sweep_vctrl_low_v          lowest vctrl in that time
sweep_vctrl_high_v         highest vctrl in that time
sweep_vctrl_excursion_mv   largest distance of vctrl from vmid in that time
sweep_cpu_s                CPU time of the sweep run
=========================  ======================================================

6. Results
----------

The figures below come from the model bench of the CI run of commit f50282b
(.ci/run on a clean clone, signoff run at tt, ss and ff). Block figures come
from the schematic netlists, loop figures from the model fitted to them, and
jitter_ps from the noise budget (an estimate from simulated sensitivities
and device noise). The ring tail is the drawn one, with the ramp rise steps
of Section 2.

=========================  =========  =========  =========  =====================
Figure                     tt         ss         ff         Specification
=========================  =========  =========  =========  =====================
cold_lock_us               13.09      15.33      15.53      at most 20
cold_first_lock_us         13.09      15.33      15.53
cold_locked_drops          0          0          0
relock_ns                  451        423        435        at most 600
bandwidth_min_mhz          8.25       7.75       7.71       at least 5
bandwidth_max_mhz          8.71       9.63       9.26       at most 12
peaking_db                 1.10       0.77       1.83       at most 2
jitter_ps                  2.36       2.01       2.71       at most 4 (stretch 3)
sweep_locked_drops         0          0          0          at most 0
step_mismatch_pct          6.7        10.4       5.2
assertion_failures         0          0          0
cal_fail_count             0          0          0
fmin_band0_ghz             1.400      1.310      1.462
fmax_band15_ghz            5.54       4.40       6.32
nominal_band               4          7          4
kvv_mhz_per_v              203        154        275
leg_step_mhz               22.3       14.1       29.2
kick_mhz                   365        311        416
ii_code2_ua                41.0       36.4       44.3
ring_check_error_pct       2.6        3.6        0.3
restart_ns                 0.69       1.02       0.39
pfd_reset_ps               40.2       57.3       29.5
window_lead_ps             100        150        80
window_lag_ps              100        120        60
divider_delay_ps           72.6       108.3      50.8
offset_high_mv             -1.25      -5.00      -1.25
offset_low_mv              1.25       -1.25      1.25
leak_vmid_na               -0.0081    -0.0041    -0.0148
park_kohm                  36.9       44.7       29.3
ramp_tau_ns                1509       2147       968
ramp_rise_ua               -0.02      +0.06      -0.25
ramp_rise_mhz              -0.07      +0.23      -1.02
bias_start_ns              154        297        75
blocks_cpu_s               521        441        671
model_cpu_s                68         70         76
sweep_cpu_s                158        176        128
=========================  =========  =========  =========  =====================

Every row of the model is met at every corner. The window and offset
figures are bounds set by the skews and overdrives of their decks: the
window is the widest skew still inside (steps of 20 to 40 ps), and the
offset is the middle of the interval that the decisions allow (±0.75 mV for
±1.25 mV, ±3 mV for -5 mV). The ring check is worst where the tail's table,
measured at the nominal band, is used far from it. The CPU times are those
of one corner while the other benches of CI ran on the machine. The noise
budget adds about 4 minutes a corner.

The cold lock at each reference is given below in µs. It is the time to a
Locked that holds, and in this run no Locked dropped after the first, so it
is also the time to the first Locked.

=========  ===============  ===============  ===============
Reference  tt               ss               ff
=========  ===============  ===============  ===============
250 MHz    13.09            13.55            15.53
300 MHz    11.10            15.33            13.28
350 MHz    12.97            10.29            10.95
400 MHz    10.89            11.28            11.59
450 MHz    10.22            9.39             9.49
500 MHz    9.08             9.08             9.35
=========  ===============  ===============  ===============

Earlier runs set two of the loop's values. With C_I at 2 pF the peaking at
ff was 2.20 dB, over the limit, so C_I is 2.5 pF (signoff sim model at
commit 33a4094 gave 1.87 dB with 2.5 pF). With the ramp resistor raised to
12 MΩ the bench gave a ramp_tau_ns of 1190 and 6.58 ps of jitter at tt.

6.1 Tracking from the band search's codes
-----------------------------------------

The acquire bench starts tracking from the band search's codes at tt (band
4, 16 legs, pump code 2, vctrl at vmid, 400 MHz; Closed loop, Section 9). In
CI the loop model takes the leg walk from that start with start_tb, and the
transistors start from the walk's last legs. The loop model was also run
outside the bench from the same start with start_tb, the
parameters of the tt run above (model_params.svh of the CI run of commit
f50282b) and the reference's first edge at 220 ps, for 20 µs::

   iverilog -g2012 -s start_tb -o start.vvp model_params.svh model/*.sv rtl/*.sv bench/model/start_tb.sv
   vvp -n start.vvp +band=4 +legs=16 +pump=2 +fref=400 +vctrl=0.332501 +first_edge_ps=220 \
       +reset_ps=60 +release_ps=0 +stop_ns=20000

It adds legs at 65.2, 385.2, 705.2 and 1025.2 ns from the start of the run,
one per 128-cycle hold-off, and its first Locked comes at 1212.7 ns with 20
legs and vctrl at 0.413 V, inside the thresholds. Locked holds to the end of
the run (from the model).

6.2 Relock next to a threshold
------------------------------

The relock_near runs (Section 5, item 3) from signoff sim
signoff/devon_quad.toml model at tt, ss and ff on commit 3c9be8c (loop
model fitted to the schematic netlists at each corner) gave the figures
below. The relocks are in ns from standby exit to a Locked that holds,
worst over the sixteen phases. Every standby began locked within 0.3 mV of
its target, and no leg stepped in any relock.

=======================================  =========  =========  =========
Figure                                   tt         ss         ff
=======================================  =========  =========  =========
vctrl held near vhigh, 0.69 vdd (V)      0.4830     0.4588     0.5071
relock at 250 MHz                        503        247        447
relock at 500 MHz                        311.5      145.5      335.5
relock_vhigh_drops                       2          0          0
vctrl held near vlow, 0.26 vdd (V)       0.1820     0.1729     0.1911
relock at 250 MHz                        439        423        399
relock at 500 MHz                        289.5      135.5      291.5
relock_vlow_drops                        0          0          0
legs at the cold lock, 250 and 500 MHz   13, 16     12, 16     24, 15
=======================================  =========  =========  =========

relock_near_vhigh and relock_near_vlow are met at every corner. The two
drops at tt come at 500 MHz near vhigh, at phases 10 and 11: the first
Locked came at 141.5 and 143.5 ns while the pull-in still overshot, fell
once, and the Locked that holds came at 237.5 and 259.5 ns. At 500 MHz the
32 cycles of the lock count last 64 ns, shorter than that overshoot. The
four runs took 144 to 148 s of CPU a corner beside the sweep and the noise
budget.

7. Limitations
--------------

The model leaves out the following.

1. Noise. The model runs without noise, and the jitter figure is the noise
   budget's estimate, not a result of the model runs.
2. The proportional mirror's pole and the replica amplifier's dynamics in
   cp_prop. The pole from iprop to vtop is above 8 GHz.
3. The dependence of the tail current on vtop away from each band's own
   operating point. Legs, vctrl and the proportional current add to the
   current of the nominal band and are scaled by the band's gain.
4. The comparators' kickback on vctrl away from 0.45 vdd, their
   hysteresis, and any offset below the comparator deck's resolution
   (0.75 mV at tt). At 0.45 vdd their net charge per cycle is part of Q_0.
5. Mismatch. Every parameter is that of the schematic without offsets.
6. The leakage is taken from an operating point with the comparators'
   clock held low and the thresholds' ladder unloaded, and it acts at all
   times, not only in standby.
7. The PFD's dead zone and the curve of its gain near zero, and the
   dependence of Q_0 on vctrl. The pulse currents are lines fitted over
   skews of up to ±90 ps.
8. The model's start in Locked (start_tb with locked set) forces the
   controller's lock state, hold-off and park, and sets the effective legs
   to the codes. It has no operating point of its own, so it starts from the
   fitted locked vctrl and is given 400 reference cycles to settle before
   its phase step.
9. Temperature outside the ring. The pumps, comparators, leakage, PFD and
   leg ramp keep their values at the corner's temperature during a sweep,
   and the ring's drift is one factor for every band, leg count and vctrl,
   measured at the preset band with 16 legs.
10. The ramp rise step's dependence on vctrl and on the band. R(n) is
    measured at vmid and the nominal band and scaled by the band's gain. A
    leg step while the rise decays does not change its amplitude.
11. Drops of Locked after a relock. The relock scenario of relock_time
    times the first Locked after standby exit, and ramp rises there with
    its step, but the drops that may follow are not counted. The
    relock_near runs count them and time the Locked that holds
    (Section 6.2).

.. ----------------------------------------------------------------------------
.. logic_bench.rst: controller testbench around the loop model
.. ----------------------------------------------------------------------------

Logic bench
===========

1. Design
---------

The logic bench closes the controller's loops around the real-number loop
model. closed_loop_tb instantiates loop_model, which holds pll_ctrl and the
block models (ring and divide-by-8, PFD with its lock window, both pumps,
loop capacitor with park switch, comparators and bias). The bench drives the
reference, reset, standby and the register port, and reads the codes, vctrl
and the enables inside the model, fast and ref_en among them. The model is
built with a locked hold-off of 6 µs, so its rule on the spacing of ramped
leg steps checks the controller's default.

Every case runs in its own Icarus process, so no case inherits the state of
another. A case prints one line for each failed check (FAIL case: what) and
ends with a result line (case NAME checks N failures M). The model's own
assertions are counted as one more check of the case. A watchdog ends any
case after 80 µs of simulated time with a failed check, so a case that hangs
still reaches its result line.

bench/logic/run_logic.sh builds and runs reset_tb, track_tb, sequence_tb and
one build of closed_loop_tb for each parameter set, then every case. It prints
unknown_outputs from reset_tb and unlisted_failures, the failed checks of
every self-checking testbench whose name is not in
bench/logic/listed_misses.txt. A compile error, a missing file, or a log
without its single result line (or whose count disagrees with its FAIL lines)
makes the script exit non-zero. The whole script took 71 s of CPU in the
run of Section 4. The cases of track_tb and sequence_tb are listed in the
PLL controller datasheet, Section 8.

2. Parameter sets
-----------------

The logic bench has no device corner, so its model parameters are typed from
the plan into bench/logic/plan_params.svh. They are plan values, not
simulated. The typical set puts band b at 1.75 + 0.23·b GHz at mid-scale, with
a leg step that rises from 20 MHz at 2 GHz to 25 MHz at 4 GHz, a fine gain of
6.5 legs per volt (K_VV 130 to 160 MHz/V over 2 to 4 GHz), I_I 40 µA and I_P
50 µA at pump code 2, C_I 2 pF and a lock window of ±100 ps. The kick at code 2
is 12.8 leg steps, which is 320 MHz where the leg step is 25 MHz, the reset
value of the controller's leg register. The other sets scale the typical one
as listed below.

=========  =================  ==========================  ==============================
Set        Frequency scale    Leg, fine and kick scale    Used by
=========  =================  ==========================  ==============================
typical    1.00               1.00                        cold starts and mode changes
slow       0.75               0.80                        targets below band boundaries
fast       1.30               1.10                        targets below band boundaries
weak_legs  1.00               0.10 (legs only)            calibration that cannot succeed
=========  =================  ==========================  ==============================

In the slow set the leg step near 4 GHz is 16 to 17 MHz, 0.65 to 0.7 times
the typical set's, which is the spread the plan gives for the slow corner.

3. Cases
--------

The cases and their checks are listed below. Lock times are counted from the
release of reset.

======================  =========  ==============================================  ==================================================
Case                    Set        Stimulus                                        Checks
======================  =========  ==============================================  ==================================================
cold_250                typical    cold start, 250 MHz reference                   Locked within 20 µs, vctrl between vlow and vhigh
                                                                                   at the first Locked, band nearest the target,
                                                                                   pump code within count resolution of the code that
                                                                                   the leg step calls for, kick within ±15% of
                                                                                   320 MHz, calibration counts against the ring,
                                                                                   no cal_fail, legs within 16 ± 6 after 4 µs
cold_400                typical    cold start, 400 MHz reference                   as cold_250
cold_500                typical    cold start, 500 MHz reference                   as cold_250
calibration_fails       weak_legs  target halfway between bands 6 and 7, legs      tracking reached, cal_fail and pump code 7,
                                   far too weak to reach it                        park released, thermometer at an end after 10 µs
boundary_slow_5         slow       target 0 to 2% below band 5, feedback start     as cold_250, and band 5 chosen
                                   phase random, fixed seed for each case
boundary_slow_9         slow       as boundary_slow_5, below band 9                as cold_250, and band 9 chosen
boundary_slow_13        slow       as boundary_slow_5, below band 13               as cold_250, and band 13 chosen
boundary_fast_1         fast       as boundary_slow_5, below band 1                as cold_250, and band 1 chosen
boundary_fast_3         fast       as boundary_slow_5, below band 3                as cold_250, and band 3 chosen
boundary_fast_5         fast       as boundary_slow_5, below band 5                as cold_250, and band 5 chosen
lost_in_search          typical    reference stopped for 80 cycles in search       flag raised, band back to 8 and search step 0,
                                   step 1                                          Locked with the nearest band, pump code within
                                                                                   one of the ideal code, no cal_fail
lost_in_calibration     typical    reference stopped for 80 cycles in              as lost_in_search, with calibration step 6 run
                                   calibration step 7                              again
lost_while_locked       typical    reference stopped for 100 cycles while Locked   pumps off within three feedback periods of the
                                   after a bring-up                                missing edge, Locked dropped with no reference
                                                                                   edge, vctrl shift within the integral current for
                                                                                   three feedback periods, codes, vctrl and
                                                                                   frequency held, relock within 2 µs, status bit 4
                                                                                   set and cleared by writing one, fast low and
                                                                                   ref_en high while locked, lost and back
lost_while_locked_cold  typical    as lost_while_locked, after a cold start        as lost_while_locked, fast raised once in all
                                   through the filter wait
standby_in_search       typical    standby in search step 3                        ring and pumps off, search rerun from step 0,
                                                                                   Locked with the nearest band
standby_phases          typical    2 µs standby from Locked, entry and exit at     outputs gated before the ring stops, codes and
                                   four reference phases, feedback start phase     vctrl held, pumps and Locked off, relock within
                                   moved with the exit phase, after a bring-up     600 ns, band and pump code kept, fast low and
                                                                                   ref_en high in standby and after exit
standby_phases_cold     typical    as standby_phases, after a cold start through   as standby_phases, fast raised once in all
                                   the filter wait
standby_near_vhigh_250  typical    lock at 250 MHz after a bring-up, the ring's    vctrl within 1 mV of 0.69 vdd and Locked at
                                   shift moving vctrl to 0.69 vdd, then 1.5 µs     each standby entry, relock within 600 ns,
                                   standby with exit at eight reference phases,    thermometer unchanged at Locked
                                   the lock point set again before each
standby_near_vhigh_500  typical    as standby_near_vhigh_250, at 500 MHz           as standby_near_vhigh_250
standby_near_vlow_250   typical    as standby_near_vhigh_250, vctrl at 0.26 vdd    as standby_near_vhigh_250
standby_near_vlow_500   typical    as standby_near_vlow_250, at 500 MHz            as standby_near_vhigh_250
short_reset             typical    1 µs reset, release, a second 1 µs reset        fast, bias_en and ref_en low in reset, fast
                                   halfway through the filter wait, cold start     raised with bias_en and high for exactly the
                                                                                   filter wait (2400 cycles), search a cycle after
                                                                                   fast falls, Locked within 20 µs, fast low and
                                                                                   ref_en high after it
holdoff_locked          typical    thresholds moved so that the comparators ask    first leg within three cycles, second exactly
                                   for a leg at every edge, once Locked after a    one hold-off (6 µs) later and no sooner than
                                   bring-up                                        the slowest ramp's 4.8 µs, first leg at least
                                                                                   90% ramped by then, ramp and out_en high, fast
                                                                                   low and ref_en high
reset_in_search         typical    reset 0.3 periods after a reference edge in     every output at its reset value, cold start after
                                   search step 2                                   it to the nearest band
thermometer_top         typical    bring-up two bands below the target, 24 legs    31 legs reached and held for 1000 cycles,
                                                                                   cal_fail, band kept, cal_fail cleared by a status
                                                                                   write and set again at the next decision
thermometer_bottom      typical    bring-up three bands above the target, 8 legs   as thermometer_top, at 0 legs
registers               typical    reset values, two patterns through every        read-back of every writable bit, shared code
                                   writable register, writes to read-only ones     fields, read-only registers unchanged, codes,
                                                                                   sequence, status and count registers in lock
bringup                 typical    bring-up write with skip at the nearest band,   Locked within 3 µs, loaded codes, no window or
                                   16 legs and the pump code the leg calls for     calibration count taken, register read-back
======================  =========  ==============================================  ==================================================

Monitors in every case check that out_en rises only after a Locked since
the last reset or standby entry, that fast rises only together with bias_en
at the first edge after a reset, and that ref_en equals bias_en.

4. Results
----------

The results below are from one run of make logic (bench/logic/run_logic.sh)
into build/logic on commit 3c9be8c, in which the lock count waits for both
comparators until the loaded codes have had a Locked. They come from the
loop model with the typed parameter sets, so every figure comes from the
model and none from a netlist. That run gave unknown_outputs = 0 and
unlisted_failures = 0, with 28 cases and 585 checks, and no failed check in
track_tb or sequence_tb. Every cold start
waits 6 µs for the tail's filter before its search. The vctrl column is the
value at the first Locked, against a window of 0.175 to 0.490 V.

======================  ======  ========  ========================================================
Case                    Result  vctrl, V  Figures of the run
======================  ======  ========  ========================================================
cold_250                pass    0.484     Locked at 11.92 µs, band 1, pump code 3 (ideal 3.03),
                                          313 MHz kick, 16 legs after settling
cold_400                pass    0.365     Locked at 10.57 µs, band 6, pump code 2 (ideal 2.36),
                                          293 MHz kick, 19 legs after settling
cold_500                pass    0.177     Locked at 9.42 µs, band 10, pump code 2 (ideal 1.98),
                                          316 MHz kick, 15 legs after settling
calibration_fails       pass              2.29 MHz leg step, pump code 7, cal_fail, 31 legs,
                                          vctrl 0.671 V and no Locked
boundary_slow_5         pass    0.185     1.23% below band 5, Locked at 12.59 µs, 15 legs
boundary_slow_9         pass    0.176     0.52% below band 9, Locked at 10.84 µs, 16 legs
boundary_slow_13        pass    0.204     1.72% below band 13, Locked at 10.79 µs, 13 legs
boundary_fast_1         pass    0.303     1.31% below band 1, Locked at 11.04 µs, 15 legs
boundary_fast_3         pass    0.196     0.95% below band 3, Locked at 10.03 µs, 16 legs
boundary_fast_5         pass    0.209     0.60% below band 5, Locked at 9.69 µs, 16 legs
lost_in_search          pass              Locked 4.57 µs after the reference returned, band 6,
                                          pump code 2
lost_in_calibration     pass              Locked 2.32 µs after the reference returned, band 6,
                                          pump code 2
lost_while_locked       pass              pumps off 2.21 feedback periods after the missing edge,
                                          vctrl moved by -108.0 mV (limit 146 mV), relock 91 ns,
                                          fast never raised
lost_while_locked_cold  pass              as lost_while_locked, fast raised once at the cold start
standby_in_search       pass              Locked 4.59 µs after exit, band 6
standby_phases          pass              relock 130, 237, 306 and 321 ns at the four phases
standby_phases_cold     pass              relock 130, 144, 281 and 331 ns, fast raised once at the
                                          cold start
standby_near_vhigh_250  pass              vctrl held at 0.483 V, worst relock 379 ns over eight
                                          phases, legs kept
standby_near_vhigh_500  pass              vctrl held at 0.483 V, worst relock 252 ns, legs kept
standby_near_vlow_250   pass              vctrl held at 0.182 V, worst relock 423 ns, legs kept
standby_near_vlow_500   pass              vctrl held at 0.182 V, worst relock 300 ns, legs kept
short_reset             pass              fast high 6000.0 ns (2400 cycles) from bias_en, search
                                          a cycle after, Locked 10.57 µs after the second reset
holdoff_locked          pass              decisions 6.2 ns and 6006.2 ns after the thresholds moved,
                                          6000.0 ns apart, first leg 98.2% ramped
reset_in_search         pass              Locked 10.56 µs after the second reset, band 6
thermometer_top         pass              held at 31 legs with cal_fail
thermometer_bottom      pass              held at 0 legs with cal_fail
registers               pass              46 checks
bringup                 pass              Locked 1006 ns after the write, 19 legs
======================  ======  ========  ========================================================

With the RTL of commit 237eb60, from before codes kept their Locked through
standby, the testbenches of commit 3c9be8c give 10 failed checks: a leg
stepped in each relock of standby_near_vhigh_500 from phase 3 on, and in
sequence_tb Locked waited for the comparators after a standby from Locked
and a leg stepped inside the hold-off after the exit.

The testbenches of commit caa2386 with the RTL of commit a882eb5, from
before the lock count waited for the comparators, locked six of the nine
cold starts with vctrl outside the window, 30 to 150 mV beyond a threshold
(0.640 V in cold_400, 0.031 V in boundary_slow_13), and those six failed the
vctrl check. There the first Locked came while legs were still due, and from
it the hold-off was the locked 6 µs. With the comparators in the count,
those starts lock 0.19 to 0.68 µs later (cold_400 at 10.57 µs against 9.89 µs, with 19 legs
against 17), and the bring-up case at 1006 ns after the write against 321 ns.

Note that the vctrl shift on a loss of reference is large. The PFD holds DN
on from the first feedback edge without a reference edge until the flag, and
40 µA into 2 pF for three feedback periods at 3.2 GHz is 146 mV, about half
the fine window.

5. Listed misses
----------------

No case is listed in bench/logic/listed_misses.txt. A case that fails stays
in the bench and is entered there with its reason. Its failed checks are then
reported but not counted, and a listed case that passes is printed so that
the list can be trimmed.

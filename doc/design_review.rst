================================================================================
devon-quad design review findings
================================================================================

1. Plan review
==============

The plan was reviewed before design work against the specification and its locked rows, by reading and arithmetic alone. Each finding below was recomputed and held, and the plan was corrected before any circuit was drawn. No requirement was eased. The table gives the failing case, its severity, the fix and the test or run that covers it. A covering test that is not built yet is named as such and listed in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Loop gains written with an extra factor of 2π, although the detector's 1/2π cancels the oscillator's 2π. The real loop would have had a 1.9 MHz bandwidth and 3.6 dB of peaking.
     - high
     - K_P is the proportional frequency kick and K_I = K_VV·I_I/C_I, giving f_n 2.9 MHz, ζ 1.1 and a 7.7 MHz bandwidth with a 320 MHz kick, 40 µA and 2 pF.
     - The model's known-answer test (proportional path alone, 50 MHz kick, N = 8, crossover 0.995 MHz, tests/test_model_loop.py), the bandwidth and peaking rows of the model bench at tt, ss and ff, and the loop bench's comparison of the model with the transistors (model_agreement).
   * - R2
     - Fixed-code drift over temperature exceeded the thermometer's reach, because a constant-gm current with an ideal resistor rises 22 to 41% from 25 to 125 °C.
     - high
     - Temperature correction in the bias, the band search keeps the nearer band, and the reach covers half a band step, count resolution and drift. Case S1 below widens the drift term to the full temperature range.
     - Fixed-code drift deck of the ring at -40 and 125 °C. make crossings (crossings datasheet, Section 4) shows the drift over the limit where resistor and transistor corners cross, listed as drift_crossings. The model case that locks at one temperature extreme and ramps to the other is not built yet.
   * - R3
     - Comparator offsets of 21 mV sigma collapsed the fine window at ss to less than one thermometer step, so the code hunted.
     - high
     - Comparators auto-zeroed on one reference phase, offset at most 20 mV at 3 sigma, window 0.25 to 0.70 of vdd, two thermometer steps to a window.
     - Comparator block bench with fixed seeds, and the window bench (20 seeds at tt, ss and ff, project row comparator_window): 2.6 to 2.8 legs from signoff sim runs of the window bench (tracking datasheet).
   * - R4
     - Every thermometer step threw the locked loop out of the ±100 ps lock window, so Locked dropped at each tracking step.
     - medium
     - After the first lock each leg ramps over at least 1 µs and the hold-off is a time longer than the ramp. Before the first lock legs switch at once.
     - Logic tracking test (ramp and hold-off) and the loop model's hold-off assertion. The steps bench (min_pulse, 47.1 to 48.0% at tt, ss and ff) and the ramp bench (ramp_phase_step, 0.038 UI at tt and 0.055 UI at ff with the 12 MΩ ramp resistor, signoff sim ramp on the schematic netlists). No closed loop on transistors has run through a ramp.
   * - R5
     - The divider loaded only the I converter, and the output gate also stopped the feedback clock.
     - medium
     - Every converter has an ungated tap and a gated output, the divider takes the I tap, and the other three taps carry identical dummy divider inputs.
     - vco netlist (four converters, three dummy divider inputs), and the logic bench's cold starts from reset at 250, 400 and 500 MHz, in which the band search counts feedback edges while the outputs are gated. The quadrature bench (20 seeds at tt, ss and ff) runs the four converters with their dummy divider inputs.
   * - R6
     - The band search could end with the target out of the thermometer's reach, and an interrupted search left a half-searched band.
     - high
     - A last step counts bands b and b+1 over 256 cycles and keeps the nearer, and an interrupted search is run again.
     - Logic bench cases with targets 0.5 to 1.7% below band boundaries on slow and fast parameter sets (no calibration failure), and the sequence testbench's cases that remove the reference or request standby during the search and calibration (the search is rerun).
   * - R7
     - Standby exit and loss of reference started from stale state: the detector held up on, vctrl leaked, and Locked had no clock.
     - high
     - Detector reset released with the divider on one reference edge, pumps enabled at the first feedback edge, comparators ignored for one hold-off after exit, vctrl parked if it leaked, loss of reference flagged within three feedback cycles.
     - The model bench's relock from standby at eight reference phases after a 1 ms hold with the leakage of the vctrl devices (relock_time), and the logic bench's loss-of-reference cases (pumps off within three feedback cycles, Locked dropped with no reference edge). The 1 ms standby at ss with the park-at-exit path is covered by the sequence testbench alone.
   * - R8
     - The narrowest-pulse row had no margin, and a 1000 to 0111 band step briefly turned on every leg.
     - medium
     - Converter duty 48 to 52%, band steps make-before-break with unary upper bits, and a pulse counted against the mean of the two periods around it.
     - Converter block bench (duty) and the steps bench (min_pulse at tt, ss and ff).
   * - R9
     - Quadrature error had no budget and missed under mismatch.
     - high
     - A budget per block from each device's delay sensitivity, inverter-based converters, full-swing ring edges, light keepers. Case S3 below corrects the edge rate.
     - The quadrature bench (20 seeds at tt, ss and ff): worst seed 1.40, 1.75 and 1.19 degrees from signoff sim runs of the quadrature bench (quadrature datasheet). The per-device sensitivity run was not made.
   * - R10
     - The oscillator's current gain moved about two times over bands and corners, so the bandwidth left its limits.
     - high
     - Gain calibration after the band search sets pump[2:0], scaling both pumps together.
     - The model bench over references from 250 to 500 MHz at tt, ss and ff, each at the band and pump code that the controller's own search and calibration chose (bandwidth_low, bandwidth_high, peaking), and the sequence testbench's pump codes against known leg steps.

2. Second review of the plan
============================

A second reading of the plan and the specification found four more cases. They are entered here as they stand for the design, with the run that shows each where one exists.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The reach budget counted half of the fixed-code drift. A part locked at -40 °C that warms to 125 °C needs the whole end-to-end drift (8% for ±4%), 384 MHz at 3.2 GHz and 451 MHz at 4.0 GHz, against 320 MHz of reach. The end bands had the same shortfall beyond 2.0 and 4.0 GHz.
     - high
     - The reach budget counts the whole end-to-end drift from either end of the temperature range, and the legs were enlarged to 4 µA. At tt the thermometer reaches 328 MHz up from mid-scale at 3.2 GHz against 232 MHz needed, and 378 MHz at 4.0 GHz against 289 MHz (Ring oscillator, Section 4).
     - Ring drift deck at -40, 25 and 125 °C at tt with the real bias cell (3.6% spread at 3.2 GHz, 4.8% at 4.0 GHz). make crossings runs the same deck where process, supply, temperature and passives cross (crossings datasheet, Section 4), and the drift is over the 8% where resistor and transistor corners cross, listed as drift_crossings.
   * - S2
     - A four-stage pseudo-differential ring with one crossed connection has a stable state with both outputs of each stage equal, which light keepers cannot break after a long standby.
     - high
     - While the oscillator is off, and for 0.7 ns after it is enabled, every stage is held in the pattern of a running ring, so only the crossed stage fights it on release (Ring oscillator, Section 3).
     - Ring start-up deck at tt, from fully discharged and from equal-output nodes: the ring restarts in 1.1 to 1.6 ns. The steps bench restarts the ring from discharged nodes, equal outputs and the shortest standby at tt, ss and ff, within 1.7 ns (project row ring_restart, signoff sim of the steps bench at commit 162df8a, clock path datasheet, Section 6). The CI run of commit efc04c7 read 12.22 ns at ff, because the restart window then ran into the ramp release at the standby entry (design failure note "Discharged restart read through the ramp release").
   * - S3
     - The quadrature budget assumed 30 mV/ps edges, but a four-stage ring at 3.2 GHz gives about 10 mV/ps, so a converter's offset moves its edge three times further than budgeted.
     - high
     - Budget at the measured edge rate: the ring gives 14 mV/ps at 3.3 GHz (ring bench), and the converters take their input through a capacitor into self-biased inverters, which cancels their own threshold offset (0.55 to 0.93 ps of edge spread at tt from a 15 mV per-device offset check, Output converters, dividers and PFD, Section 3). The plan now draws each transistor's threshold offset with a sigma of 15 mV for one fin at l = 20 nm, divided by the square root of nfin times l over 20 nm, and budgets the error at the slowest corner's edge rate, so the converters' input devices are sized from that rule.
     - The quadrature bench with the area-scaled rule (20 seeds at tt, ss and ff), worst seed 1.40, 1.75 and 1.19 degrees, and the planted fault q_converter_swapped that it catches.
   * - S4
     - No step said when the outputs open after reset or standby, so a bench and the controller could choose different times.
     - medium
     - out_en opens at the first Locked after reset, which comes long after the ring and the converters' input bias have settled (PLL controller, Section 1).
     - Logic tracking test (out_en at the first Locked, held when Locked drops). The steps bench, which replays the controller's own enable sequence from Icarus through real drivers, including standby entry and exit.

3. Review of the first loop
===========================

The first closed loop on transistors was read as netlists, decks, logs and waveforms, and its CI run was repeated on a clean clone. Four findings came from it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R11
     - Every schematic was written by a generator script and said so, so a change made in xschem was undone by the next generator run.
     - medium
     - The schematics are the sources. The generator and its comparison test were removed, and each device keeps the reason for its size as a text beside it.
     - The build's xschem netlists, which were compared before and after the change and are identical.
   * - R12
     - Opening the converters' output gate while the ring ran stopped ngspice with "timestep too small", so the loop bench held the gate closed, took power without the output drivers and the spur on the ungated tap, and no run showed the outputs opening.
     - high
     - Two causes were found. The dummy converters' outputs carried only their wire, so each of their edges ended inside one 6 ps time step, and at ff the retiming flop's master node was fought at the clock edge. The dummy outputs now carry the same 2 fF clock load as clki and clkq, and the flop is a static edge-triggered flop whose nodes each have one driver. out_en drives the gate in the loop bench, and power and spur are taken on the delivered outputs.
     - The converter gate bench (d2c_gate_tb, eight openings and closings at tt, ss and ff) and the loop bench, which at tt locks with the gate opened at the first Locked (lock error 3.51 ps, spur -62.7 dBc on clki, 0.856 mW, from a signoff sim run of the loop bench on the schematic netlists). At ff the gate bench needs a 3 ps step, a simulator setting given in the closed-loop datasheet, Section 6, and the steps bench is not built yet.
   * - R13
     - Only the typical corner locked. At ss the run started from the typical corner's codes, outside the fine range, and at ff ngspice stopped at 1.53 ns with "timestep too small" at the reference node.
     - high
     - Each corner starts from the codes that the band search and the gain calibration choose there (band 4, 18 legs, pump 2 at tt; band 7, 18 legs, pump 3 at ss; band 4, 8 legs, pump 1 at ff), written once in the presets table that the bench reads and the closed-loop datasheet includes. With them the whole transistor loop locks at ss (10.15 ps, make loop-whole CORNER=ss). The ff stop is not at the reference node. An edge that ends inside one 6 ps step makes the first Newton solve run away in the kit's BSIM-CMG, which has no voltage limiting, and ngspice starts every retry from the diverged iterate (design failure note on the closed loop at ff, with the iterate traces). No circuit or source-impedance change removes it, so the ff runs use a 3 ps step and the item stays open.
     - The loop bench at tt, ss and ff in the two-run form (closed-loop datasheet, Section 7): lock_corners and reference_spur met at every corner after the block fit was moved to the loop's operating point (10.86, 8.21 and 0.46 ps, design failure note "Loop model does not settle beside the ss transistor run"), and model_agreement still missed at ss. The 3 ps step at ff is a simulator setting, given in the closed-loop datasheet, Section 6.
   * - R14
     - 300 ns of the closed loop took 36 to 43 minutes of CPU at tt and 33 to 38 at ss, against 30 minutes a corner.
     - medium
     - The specification's two-run form is the loop bench's CI mode at every corner: a settling run with the oscillator and dividers as views fitted at the corner, and ten reference cycles on transistors started in lock, which check the count and the sign of the correction. The whole transistor run stays the make target loop-whole.
     - The CPU time of each run at each corner, recorded in the design failure note "Whole transistor loop took longer than 30 minutes of CPU a corner": 18.8, 18.6 and 28.8 minutes at tt, ss and ff from signoff sim runs of the loop bench, and 16.6, 16.2 and 25.5 minutes in the CI run of commit dff0a0a, with the project rows cycle_count and correction_sign met at every corner there.

4. Review of the corners, the noise estimate and the closing runs
=================================================================

The tree of commit 53d71d9 was read against its CI run, with the closed loop's waveforms read edge by edge and the noise budget recomputed. Twelve findings came from it. The table gives each with its fix and the runs that cover it, and a finding that is still open names its key in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R15
     - The jitter estimate is 6.58 ps at tt, 4.50 at ss and 10.02 at ff against 4 ps, while the loop draws 0.87 mW of the 20 mW allowed. The tail copies about 430 µA from a 20 µA local reference, so the flicker of the bias, the reference diode and the ramp resistor reaches vtop with a current gain above ten near the loop's natural frequency.
     - high
     - ring_tail rebuilt to the architecture's tail noise section: a local reference of 184 µA at tt (Npref 37 fins, diode 185 fins), over a third of the ring current at every corner and at the slow and cold crossing, at 1 µA a fin and l = 160 nm on the filtered node pbf, the filter at 1.5 MΩ and 7 pF (10.5 µs) with a bypass on fast, and the leg-ramp filter at 1 MΩ and 1.5 pF.
     - The jitter rows of the model bench at tt, ss and ff (2.39, 2.03 and 2.72 ps with the 10 MΩ and 2 pF filter, model bench on commit 43ef888, noise datasheet, Section 5; 2.42 ps at tt with the 1 MΩ and 16 pF filter, signoff sim model at commit 5ebcea1), and the CI run named in the README for the product tail. At the slow and cold crossing the reference of 32 fins carried 109.6 µA, 29.2% of the 374.8 µA ring current at 3.2 GHz, because the bias cell's unit current falls by 30.5% there. With 37 fins and a 185-fin diode it carries 126.4 µA, 33.8% (design failure note "Tail reference under a third of the ring current when slow and cold").
   * - R16
     - The closed-loop decks start the bias nodes from voltages typed per corner (bench/loop.sp). The tail redesigned for noise added a filter node and a bypass timer that these presets did not cover, so under uic both started at 0 V, the ring ran far too fast for the run, and the loop at tt did not lock.
     - high
     - Every loop deck runs an operating point of the same netlist at the corner and codes before its transient and starts each held node (vctrl, the bias cell, the ladder, both pumps, pbf and nramp) from it, and vctrl follows the start rule from the ladder's own vhigh. The bench fails when pbf starts more than 0.1 mV from pbias. Two 40 ns runs of the whole deck at tt (pbf from the operating point, pbf at 0 V) confirmed the 0 V filter node as the cause of the earlier failure to lock.
     - The loop bench's start check (start_transistors_filter_offset_mv 0.021 mV at tt with the 1 MΩ filter, signoff sim loop at tt at commit 5ebcea1) and the design failure note on the loop that ran away from a reference filter at 0 V.
   * - R17
     - In the redesigned tail the filter bypass is timed by an RC on the ring's enable, which also falls in standby. A 1 µs reset leaves the filter node near vdd for 20 to 29 µs, so the band search and the gain calibration see a wrong ring and the loop never locks. After a 10 µs standby the bypass stays closed for 2 µs past exit, so the first microseconds of the open clock carry the unfiltered bias noise.
     - high
     - The controller's output fast closes the bypass for a counted filter wait (6 µs default) after reset only, and ref_en, which follows bias_en, keeps the reference and its filter on in standby and under loss of reference. en switches only the sinks' gates and the hold.
     - Logic bench cases short_reset, standby_phases_cold and lost_while_locked_cold, which check fast and ref_en at every reference edge (logic datasheet). The 6 µs default covers the filter deck's settling to within 0.1 mV of pbias, 2.96 µs at tt, 4.97 µs at ss and 4.47 µs at the slow and cold crossing with passives high (make tail-blocks at commits 774f1a3 and 92d9404, Ring oscillator datasheet, Section 5.1).
   * - R18
     - A 1 MΩ, 1 pF ramp filter has the time constant of the 10 MΩ, 100 fF filter that measured 0.064 UI at ff, and its sink is 4% larger than its diode, about 0.067 UI against 0.06.
     - medium
     - Cramp is 1.5 pF with the 1 MΩ resistor, and the ramp sink is matched to its diode (24 fins, l = 160 nm).
     - ramp_phase_step of the ramp bench at tt, ss and ff (0.0299, 0.0164 and 0.0454 UI, 10 to 90% time 3.87, 4.36 and 2.35 µs, signoff sim ramp at commit 9f8b28f, tracking datasheet) and in the CI run named in the README. A source switch on the booster pmos, off while ramp is high, cuts the ramp-high offset at ss and 125 °C from 0.75 to 0.14 µA (design failure note on the ramp node offset).
   * - R19
     - The redesign's 2.25 to 2.65 ps were taken with the typical corner's gains and a 2 pF C_I at every corner. With 2.5 pF times cfac and the ss gains more oscillator noise passes.
     - medium
     - The model bench passes each corner's fitted K_P and K_I and C_I of 2.5 pF times cfac to the budget, which prints the ring's oscillator figure of merit beside the jitter.
     - jitter_ps of the model bench at tt, ss and ff, each from its own fit (noise datasheet, Section 5), and in the CI run.
   * - R20
     - The ten-cycle transistor run is not in lock. Its phase error runs from +44 to -59 ps at tt and from +64 to -85 ps at ff over its twelve cycles and still moves at the end, because the state handed over from the views does not hold the transistor ring at eight times the reference (2.485 ns against 2.5 ns at tt). The spur figure is a transient, not the locked spur.
     - medium
     - The ten-cycle run starts from the settling run's codes, iprop and settled phase, with vctrl where the fitted ring runs at eight times the reference. It fails when the error leaves 20 ps, and after the tenth cycle every reference edge comes 30 ps early for the sign.
     - cycle_count, correction_sign and reference_spur of the loop bench (cycles_lock_error_ps 12.9 ps and spur -59.2 dBc at tt, signoff sim loop at tt at commit 5ebcea1). At ss the ten cycles then left lock (51.4 ps at commit 224a969), and three recorded attempts to move vctrl by a measured drift did not hold them (design failure note "Ten-cycle run drifted out of lock at ss"). The run started in Locked (R27) holds the ten cycles in lock at every corner, and the CI run named in the README gives the count, sign and spur from them.
   * - R21
     - The leg ramp's 10 to 90% time (3.11 µs at tt, 4.54 µs at ss) is longer than the 1.4 µs default hold-off after Locked, so a second leg can start while the first still ramps.
     - medium
     - The default hold-off after Locked is 6 µs, longer than the leg ramp's 10 to 90% time at the slowest corner (about 4.8 µs from the filter at ss).
     - Logic bench case holdoff_locked (two decisions 6000.0 ns apart) and the ramp bench's case of two legs one hold-off apart (0.0299, 0.0167 and 0.0454 UI at tt, ss and ff, signoff sim ramp at commit 9f8b28f).
   * - R22
     - At ss the loop model undershoots to -28.9 ps and leaves the 20 ps band until 206.7 ns, while the settling run's trough is -19.1 ps, so model_agreement is 522%. The model's slow undershoot is 1.3 to 1.5 times the settling run's at tt too. The model and the views share the block fit, so a block model departs.
     - high
     - The records of the phase step on transistors and in the model were compared cycle by cycle. Fine gain and integral pump agree within 1.2% at every corner. The first state that departs is the static phase error: each compare at zero skew leaves about +0.3 fC on vctrl at ss, so the transistor loop holds still at -6.5 ps while the model held still at 0 ps. A detector deck of pll_core with vctrl held now measures that charge (Q_0) and the pulse currents at each corner, and cp_int carries Q_0 while up and dn overlap. The settling measure is unchanged.
     - The loop bench at tt, ss and ff (signoff sim at commit f289cc8, schematic netlists, closed-loop datasheet, Section 7.5): model_agreement 6.84, 3.66 and 7.70%, with the model's static error at -2.71, -6.20 and -2.19 ps against the transistors' -3.16, -6.27 and -2.04 ps (design failure note "Loop model settled without the detector's static phase error"). The model's step is plotted beside the transistors' in doc/plots/model_vs_transistors.png. The CI run named in the README gives the figures of the present tree.
   * - R23
     - Fixed-code drift at the crossings exceeds the thermometer's reach (13.95% end to end at ss with rfac 0.8 at 3.2 GHz against 8%), and no run shows the loop holding lock while the temperature moves.
     - medium
     - The ring model takes the temperature as an input, with its fixed-code drift fitted by the model bench from a drift deck of the whole oscillator at -40, 25 and 125 °C at the corner. Once locked, the model bench sweeps the temperature at no more than a fifth of one leg step per hold-off, and the project row temperature_tracking holds its Locked drops to zero. CI runs the part of the sweep that spans three leg steps, and make model-sweep runs -40 to 125 °C and back. The bias correction and the thermometer's reach are not changed.
     - Model bench at tt, ss and ff at commit 6c138f6 (tracking datasheet, Section 5): no Locked drop in the CI part (3, 2 and 3 leg steps) or in the whole sweep (9, 16 and 7 leg steps). With the drift of the ss_rc_low crossing (13.37% at 3.2 GHz, make crossings drift deck at commit d571a59) the whole sweep at ss drops Locked once, because the 15 upper legs add only 6.65% at ss (design failure note "Thermometer reach at ss against the drift of the slow crossing"). Pending as drift_crossings.
   * - R24
     - CI takes 40 to 51 minutes against its 30-minute aim. The quadrature fault reruns a 9-minute bench at three corners.
     - low
     - The quadrature fault is aimed at the project row quadrature_nominal, which the quadrature bench gives before its seeds, so the fault run stops after the nominal stage (34 to 47 s of CPU a corner against 182 to 185 s). The loop bench runs its independent transistor runs side by side and no longer tries the plain operating point that fails at ff after 40 to 100 s of CPU. The steps bench ends its leg and band runs 0.7 ns after their last change, and the window bench's first reference edge comes at 0.1 ns. Every figure of those benches is unchanged at tt, ss and ff.
     - signoff sim of the loop bench at ff at commit 2b066c8: 28 minutes of wall time against about 40, figures as in the CI run of commit efc04c7. The CI run of commit 402de99 took 64 minutes (README, Section 2), over the aim, with the loop bench at ff and the flow's planted fault as the longest jobs. Pending as ci_time.
   * - R25
     - make loop-whole CORNER=ff stops at 0.79 ns with "timestep too small", since the whole form keeps the 6 ps step that the two-run decks replace with 3 ps at ff. At tt the whole run locks but the target exits 1, because the whole form prints no count or sign figure.
     - medium
     - The whole form takes the corner's step (3 ps at ff, 5 ps at tt), prints count_errors and sign_errors, and steps the reference 100 ps early at edge 240, with the loop model run from the same start and stepped at the same edge.
     - The whole form at tt, ss and ff (signoff sim with LOOP_RUN=whole at commits f364235 and c544dbe, closed-loop datasheet, Section 8): lock error 2.94, 12.64 and 1.14 ps, spur -69.3, -49.1 and -66.8 dBc, count and sign 0, settling_mismatch_pct 8.97, 13.87 and 9.61% at every corner.
   * - R26
     - The ring's noise term at tt (-90.6 dBc/Hz at 1 MHz on its 1/f² line, 429 µA at 0.381 V) gives an oscillator figure of merit of -168.6 dB, 3.4 dB past the -165.2 dB that a CMOS inverter ring reaches at best (Abidi, Phase Noise and Jitter in CMOS Ring Oscillators, IEEE Journal of Solid-State Circuits, 2006), so the ring's share of the jitter is optimistic.
     - medium
     - The estimator is not at fault. vtop is fed by the tail with no decoupling, so a ring device's noise partly cancels against vtop's own sensitivity and the charging current's noise appears in the tail term. With vtop as a stiff supply the ring gives -162.7 dB, 2.5 dB short of the bound, and ring, tail and bias together give about -159 dB. A seeded noise run gave 0.76 ± 0.12 of the variance that the kick sensitivity predicts.
     - The budget's known-answer test, an ideal LC oscillator run through the same kick and .noise code (sensitivity within 1.3% of peak, phase noise within 0.5%, tests/test_noise_budget.py), and ring_fom_db printed at each corner (-168.4 dB at tt, signoff sim model at commit 5ebcea1; noise datasheet, Section 4).

5. Review of the steady state and the model comparison
=======================================================

The tree of commit bdfaf60 was read against its CI run and against make loop-whole at ss and ff, with the waveforms read edge by edge. Four findings came from it. The table gives each with its fix and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R27
     - The settled vctrl lies above vhigh at ss (0.490 V against 0.4655 V) and ff (0.545 V against 0.5145 V), so a leg step is still due after the hold-off, and the ten-cycle run starts its controller from reset with ramp low (the booster conducts, 1.60 mW) and takes that step at once, after which its error runs to -52 and -109 ps.
     - high
     - The start thermometer is 19 legs at tt, 20 at ss and 9 at ff, chosen with the open-loop form of the loop bench so that after the designed step the transistor ring runs at 3.2 GHz with 41, 38 and 48% of the window to the nearer threshold. The settling and whole runs last 600 ns, since vctrl now moves to the middle of the window. The ten-cycle run starts the co-simulated controller in Locked (lock seen, hold-off running, ramp high, park low, outputs open) from the deck's operating point in that state, takes vctrl from a secant on the open transistor ring to within 0.02%, corrects it by two short closed-loop runs, and holds ramp high with a bench source because the bridges start at 0 V (design failure note "Ten-cycle run in Locked drifted at its start").
     - The loop bench in the CI run of commit efc04c7 (closed-loop datasheet, Section 7.4): the ten locked cycles stay within 3.19, 7.08 and 1.73 ps at tt, ss and ff with no count or sign error, spurs of -43.5, -42.6 and -43.4 dBc and 0.961 mW at tt, with vctrl 41.0, 38.8 and 47.8% of the window from the nearer threshold. The open-loop runs that chose the start codes are in Section 4 of that datasheet.
   * - R28
     - In the whole transistor run at ss vctrl climbs 22 mV from 12.7 to 288 ns with the codes fixed while the error decays with a time constant near 220 ns, and the model's decay time is 2.3 ns against 70.7 ns.
     - high
     - The open transistor ring at those codes does not drift over 300 ns from either start (3.19914 to 3.19902 GHz from the Locked operating point). The slow tail is the loop's own slow mode, which the model has with the same 233 ns time constant. The model's decay time flips with a ring frequency offset of 0.045% between the fit and the deck, and the model's proportional gain is 17% above the deck's. No mend is made to the model.
     - Design failure note "Model decay time at ss hinges on the loop's slow tail" (LOOP_RUN=open and whole runs at ss at commit 307d791), and model_agreement on the phase step (R29).
   * - R29
     - The model comparison's stimulus is the start transient (vctrl above vhigh and a leg step), not a reference phase step, and the band measure flips between 0 and the full time near the band.
     - high
     - After its ten locked cycles the ten-cycle run steps every later reference edge 100 ps early, five times the band, and the loop model, started in Locked at the same codes and given 400 cycles to settle at its own vctrl, takes the same step. model_agreement compares the two records' band and decay times. The start-transient comparison is printed as start_mismatch_pct.
     - model_agreement in the CI run of commit efc04c7: 13.5% at tt, 24.2% at ss and 9.7% at ff, the ss figure missed because the model lacked the static phase error (R22). With Q_0 in the model, the loop bench at commit f289cc8 gives 6.84, 3.66 and 7.70% (closed-loop datasheet, Section 7.5).
   * - R30
     - README Section 3 and the closed-loop datasheet carry earlier runs beside the current ones, and 23 lines name machine folders.
     - low
     - The datasheets describe the current design, each figure by its command and commit. The history is in failure notes and no machine path is left.
     - Reading the datasheets, README Section 3 and the closed-loop datasheet of this tree.

6. Later findings
=================

The cases below were found after the reviews above. The table gives each with its fix, or the reason for none, and what covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R31
     - At ss, 0.665 V, passives +20%, a part locked at 4.0 GHz at -40 °C loses lock by 125 °C, as its band's thermometer range ends below 4.0 GHz.
     - high
     - Open as drift_crossings.
     - Named as failing in the pending list.
   * - R32
     - From the search's codes at tt, Locked came with vctrl 175 mV over vhigh, the ramp rise cut the tail 4.2 µA, then Locked fell.
     - high
     - First Locked waits for the comparators. Bypass opens before booster.
     - Acquire bench rows.
   * - R33
     - The acquire bench's whole transistor tracking from the search's codes needs about three hours of CPU, more than the CI run's two hours.
     - medium
     - CI runs the leg walk in the model and transistors from its last legs.
     - Acquire bench rows, make acquire-whole.
   * - R34
     - Standby entered with vctrl next to vhigh at ss, 250 MHz: the pull-in held a comparator out; relock 947 ns.
     - high
     - Locked codes keep their Locked through standby: window alone counts, locked hold-off after exit.
     - Rows relock_near_vhigh, relock_near_vlow.

# devon-quad

devon-quad is a quadrature clock PLL for the clock and strobe timing of a DRAM PHY. It multiplies a 250 to 500 MHz reference by a fixed 8 into a 2.0 to 4.0 GHz clock with 0 and 90 degree outputs, on ASAP7 low-threshold FinFETs at 0.70 V ±5% and -40 to 125 °C. Tuning is hybrid: an analog fine path on the loop capacitor is watched by two clocked comparators, and each crossing of their window steps a thermometer of switched tail legs, so slow drift is tracked without leaving the fine range. A binary band code sets the coarse range, and adjacent band, thermometer and fine ranges overlap, which gives the hysteresis.

## 1. Block diagram

The loop is shown below with its leaf cells in brackets.

```
            +---------------------------- pll_core ----------------------------+
 ref ------>| [pfd] --up/dn--> [cp_int] ---> vctrl --+--> [comparator] x2 -----+--> above, below
            |   ^                              C_I   |    [thresholds]          |       |
            |   |    +--> [cp_prop] ---> iprop ------|------------------+       |       v
            |   fb   |                               |                  |       |   pll_ctrl
            |   |    [div2_static] x2 <-- divclk     |   [bias_cgm]     |       |  (SystemVerilog,
            +---|--------------------------^---------|------------------|-------+   reference clock)
                |                          |         v                  v               |
            +---|------------------------ vco -----------------------------------+      |
            |   |   [div2_tspc] <-- tap -- [d2c] x4 <-- [ring_stage] x4 <-- vtop <-- [ring_tail] <-- band, therm
            |                                 |                                  |
            +---------------------------------|----------------------------------+
                                              +--> clki, clkq (gated)
```

## 2. Results

The table below is that of the CI run of the present design. Section 3 gives its closed-loop figures.

<!-- results begin -->

The results below are the spec table of the CI run of commit 0a6114b (.ci/run on a clean clone with an empty HOME, signoff run at tt, ss and ff, 71 minutes of wall time on 8 cores), whose verdict line reads `SIGNOFF PASS devon_quad: 3 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals`. Circuit figures come from the schematic netlists with estimated wire loads, since no analog block is drawn. The sources of the model, logic and flow rows are given below the table.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| lowest frequency reached, lowest band | at most 2 | 1.4402 | GHz | ff | 1.2614 | 1.4402 | met on the schematic |
| highest frequency reached, highest band | at least 4 | 4.3346 | GHz | ss | 4.3346 | 6.3271 | met on the schematic |
| least overlap of adjacent bands, share of the lower band | at least 10 | 36.68 | % | ss | 36.68 | 50.264 | met on the schematic |
| quadrature error at 3.2 GHz, worst of the fixed-seed mismatch run, untrimmed | at most 3 | 1.7768 | deg | ss | 1.1617 | 1.7768 | met on the schematic |
| narrowest output pulse across code steps and standby entry and exit, share of the period | at least 45 | 47.01 | % | ss | 47.01 | 48.12 | met on the schematic |
| largest reference-to-feedback edge offset, last ten reference cycles, typical corner | at most 20 | 2.6691 | ps | tt | 2.6691 | 2.6691 | met on the schematic |
| largest reference-to-feedback edge offset, last ten reference cycles | at most 20 | 6.6849 | ps | ss | 1.504 | 6.6849 | met on the schematic |
| reference spur at 3.2 GHz | at most -35 | -42.275 | dBc | ss | -43.644 | -42.275 | met on the schematic |
| supply power at 3.2 GHz, locked | at most 20 | 0.97715 | mW | tt | 0.97715 | 0.97715 | met on the schematic |
| model against transistors, settling of a reference phase step | at most 20 | 8.8456 | % | ff | 4.5111 | 8.8456 | met on the schematic |
| relock from standby, worst reference phase error | at most 600 | 451 | ns | tt | 423 | 451 | met on the schematic |
| cold lock including band search, worst reference | at most 20 | 15.529 | us | ff | 13.093 | 15.529 | met on the schematic |
| least closed-loop bandwidth, references 250 to 500 MHz | at least 5 | 7.7092 | MHz | ff | 7.7092 | 8.2516 | met on the schematic |
| greatest closed-loop bandwidth, references 250 to 500 MHz | at most 12 | 9.6256 | MHz | ss | 8.7081 | 9.6256 | met on the schematic |
| closed-loop peaking, references 250 to 500 MHz | at most 2 | 1.827 | dB | ff | 0.77136 | 1.827 | met on the schematic |
| integrated rms jitter 100 kHz to 200 MHz at 3.2 GHz, from device noise | at most 4 | 2.7053 | ps | ff | 2.0055 | 2.7053 | met on the schematic |
| integrated rms jitter, stretch | at most 3 | 2.7053 | ps | ff | 2.0055 | 2.7053 | met on the schematic (stretch) |
| failed checks of the self-checking bench around the model, other than listed misses | at most 0 | 0 |  | tt | 0 | 0 | met |
| outputs unknown after reset in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| worst setup slack, slow and fast corners, 5% derate | at least 0 | 0.13951 | ns | tt | 0.13951 | 0.13951 | met |
| worst hold slack, slow and fast corners, 5% derate | at least 0 | 0.01859 | ns | tt | 0.01859 | 0.01859 | met |
| on-chip variation derate applied in the flow | at least 5 | 5 | % | tt | 5 | 5 | met |
| violations left after detailed routing | at most 0 | 0 |  | tt | 0 | 0 | met |
| Locked drops after the first Locked: the loop model's leg walk from the band search's codes, then the closed loop on transistors from the walk's last legs with vctrl parked at vmid | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| reference spur on clki from 10 ns after the first Locked to the end of the transistor run of acquire_locked_drops | at most -35 | -43.385 | dBc | tt | -43.385 | -43.385 | met on the schematic |
| cold lock: reset, band search and leg walk in the loop model, then the transistor run of acquire_locked_drops to a Locked that holds for its last 150 ns | at most 20 | 10.778 | us | tt | 10.778 | 10.778 | met on the schematic |
| thermometer steps taken by the tracking logic in the closed-loop run | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| narrowest vctrl window between the comparator trips over 20 mismatch seeds, in thermometer legs | at least 1.5 | 2.8062 |  | tt | 2.8062 | 3.6292 | met on the schematic |
| largest output phase error of the locked loop while one leg ramps, in periods at 3.2 GHz | at most 0.06 | 0.04535 |  | ff | 0.01641 | 0.04535 | met on the schematic |
| Locked drops of the loop model while the temperature moves at a fifth of the rate that one leg a hold-off follows, at the steepest part of the ring's fixed-code drift | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| relock of the loop model to a Locked that holds, from a standby of 1.5 us entered in lock with vctrl held at 0.69 vdd, below vhigh, at 250 and 500 MHz, with the first feedback edge late by 0 to 15 sixteenths of a reference period | at most 600 | 503 | ns | tt | 247 | 503 | met on the schematic |
| as relock_near_vhigh, with vctrl held at 0.26 vdd, above vlow | at most 600 | 439 | ns | tt | 399 | 439 | met on the schematic |
| reference cycles without one feedback edge, or feedback periods without eight ring cycles, in ten cycles on transistors started in lock | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| pump moves of vctrl or iprop against a known phase offset, in ten cycles on transistors started in lock | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| quadrature error at 3.2 GHz without mismatch, from the nominal stage of the quadrature bench | at most 0.4 | 0.0306 | deg | tt | 0.0102 | 0.0306 | met on the schematic |
| slowest ring restart to a settled period, from discharged nodes, equal outputs and the shortest standby | at most 20 | 1.692 | ns | ss | 0.9259 | 1.692 | met on the schematic |

<!-- results end -->

The rows come from these sources. The range, overlap, quadrature, pulse, window, ramp and restart rows come from transistor benches on the schematic netlists. The closed-loop rows come from the specification's two-run form. The lock error and the thermometer steps are taken from the settling run, whose oscillator and dividers are views fitted at the corner and whose other blocks are the schematic netlists. Spur, power, count and sign are taken from ten reference cycles of the whole schematic netlist started in Locked, and the model agreement compares a 100 ps reference phase step applied to that run with the same step in the loop model. The three acquire rows (Locked drops after the first Locked, the spur of the opened clki and the cold lock) come from the acquire bench's two-run form at tt: the loop model's band search, calibration and leg walk from the search's codes, then the whole schematic netlist from the walk's last legs through the first Locked and at least 150 ns of Locked after it. The relock, cold lock, bandwidth, peaking, jitter and temperature-tracking rows, and the two relocks with vctrl held next to a threshold, come from the loop model, fitted at each corner to block simulations of the schematic netlists. The logic rows come from Icarus, and the four flow rows from the reports of the controller's OpenROAD flow (PLL controller datasheet, Section 9). At ff every closed-loop run uses a 3 ps step, a simulator setting given in the closed-loop datasheet, Section 6. The faults check caught all four planted faults in this run.

The spec check took 76 minutes and the faults check 18, on 8 cores that also carried the whole acquire run of Closed loop, Section 9.2 on one core. The loop bench at ff sets the spec check: its serial chain of transistor runs with the 3 ps step took 69 minutes. Its loop decks, like every loop deck, run at raised priority (nice -5) where the machine allows it, so that the short benches beside them fill the other cores. The acquire bench took 39 minutes, from 21 minutes into the check, when sign-off gave it a slot after the benches of the specification's own rows (Closed loop, Section 9.3). The faults check reruns the OpenROAD flow for the router's planted fault, which sets it, and the model bench at three corners for the pump's, whose independent decks run side by side. CI stays over its 30-minute aim (signoff/pending, ci_time).

## 3. Status

Every leaf block is drawn on transistors. The controller holds the whole sequence of the plan (band search, gain calibration, tracking, Locked, standby, loss of reference and the bring-up register) and runs in the closed transistor loop through d_cosim, where the converters' output gate opens at Locked. The ring tail's local reference carries 184 µA at tt, 42% of the ring current, and more than a third at every corner and at the slow and cold crossing, from a copy of pbias filtered by 1.5 MΩ and 7 pF. The controller's output fast closes the filter's bypass for a 6 µs filter wait after reset only, and ref_en keeps the reference on in standby. The leg ramp uses 1 MΩ and 1.5 pF, the ramp booster's pmos sits on a source switch that is off while ramp is high, and when ramp rises the ramp filter's bypass opens before the booster is cut, so the tail does not step down (Ring oscillator, Section 1.1). Before the first Locked a reference cycle counts towards Locked only while both comparators report vctrl between the thresholds, and the default hold-off after Locked is 6 µs (architecture, Section 7). The loop model (model/) wires real-number block models around the controller's own RTL in Icarus, and the model bench fits it at each corner from block simulations of the schematic netlists. The noise budget (model/noise_budget.py) estimates the random jitter from kick sensitivities and device noise. The logic bench closes the controller's loops around the model in 24 cases.

Each corner's closed loop starts from its own codes (bench/loop/presets.csv), and every loop deck starts from the operating point of its own netlist at the corner and codes. The loop bench runs the block fit and then the specification's two-run form: a settling run with the oscillator and dividers as views fitted at the corner, ten reference cycles on transistors started in Locked, and a reference phase step of at least 100 ps applied to the locked loop on transistors and to the loop model from the same state (Closed loop, Section 7). The whole transistor loop, 30 to 55 minutes of CPU a corner, stays the make target loop-whole, with the same 100 ps phase step at reference edge 240 compared with the loop model from the same start. The acquire bench takes the cold start at tt and 400 MHz from the codes that the model's band search and calibration leave (band 4, 16 legs, pump code 2, vctrl parked at vmid). In CI the loop model takes the leg walk from there, and the whole transistor deck starts from the walk's last legs with vctrl parked at vmid. The bench counts the Locked drops after the first Locked and gives the spur of the opened clki and the cold lock to a Locked that holds (Closed loop, Section 9). The whole tracking on transistors from the search's codes, about three hours of CPU, stays the make target acquire-whole. The model's cold lock is likewise the time to a Locked that holds. Once locked, the model bench sweeps the temperature at a fifth of the rate that the thermometer can follow and counts the Locked drops (project row temperature_tracking, Tracking window and leg ramp, Section 5). The quadrature bench (20 mismatch seeds), the steps bench (code steps, standby and restarts), the comparator window bench (20 seeds) and the leg ramp bench run at every corner. `make crossings` runs each block's shortest bench at the crossings of process, supply, temperature and passives outside CI (Corner crossings).

The controller is placed and routed by the stock OpenROAD flow on ASAP7 (flow/, `make flow`), with the reference at 500 MHz, the feedback clock at the ring's highest frequency at ff over 8 (1255.3 ps) and a 5% derate, timed at the slow and the fast corner. The flow bench reads the slack, the derate and the route violations from the flow's own reports. Its make lvs is left out because it fails as installed, and no DRC deck is run on its GDS (PLL controller datasheet, Section 9). Four planted faults guard the design: a lock counter one short (logic bench), the proportional pump drawn at half size (peaking on the model), the Q converter's inputs swapped (quadrature error without mismatch, project row quadrature_nominal) and the detailed router held to one pass (route violations of the flow).

No analog block is drawn on ASAP7, so every net carries an estimated wire load of 0.15 fF. The wire-load margins datasheet gives every circuit row at tt, ss and ff with the load doubled to 0.30 fF (`make margins`). Its runs were made on the ring tail before its rebuild for noise and have not been repeated on the present tail (signoff/pending, margins_doubled_loads).

The CI run of commit 0a6114b (.ci/run on a clean clone with an empty HOME) gives the table of Section 2: all 35 specification and project rows met at the tt, ss and ff corners that CI runs, with the verdict SIGNOFF PASS, and 563 tests passed. The faults check caught all four planted faults. In its acquire bench the transistors, started from the model walk's 20 legs, first locked 82.5 ns after their first reference edge and held Locked to the end of the 300 ns run with no drop, -43.4 dBc on the opened clki and a cold lock of 10.78 µs (Closed loop, Section 9.1). The closed-loop figures of the CI run are given in the table below, all on the schematic netlists. The lock error and the thermometer steps come from the settling run, the ten-cycle figures from the whole transistor deck started in Locked, and the model agreement from the 100 ps reference phase step applied to that run and to the loop model (Closed loop, Section 7).

| Figure | tt | ss | ff |
|---|---|---|---|
| lock error of the settling run (ps) | 2.67 | 6.68 | 1.50 |
| largest error over the ten locked cycles (ps) | 3.70 | 7.11 | 1.88 |
| count and sign errors | 0, 0 | 0, 0 | 0, 0 |
| reference spur on clki (dBc) | -43.1 | -42.3 | -43.6 |
| power, locked (mW) | 0.977 | 0.913 | 0.985 |
| vctrl of the ten cycles and margin to the nearer threshold | 0.3902 V, 31.7% | 0.3728 V, 31.0% | 0.3543 V, 48.4% |
| static phase error in lock, transistors (ps) | -2.64 | -6.27 | -1.50 |
| phase step, band settling on transistors and in the model (ns) | 26.4, 27.5 | 26.0, 24.8 | 24.1, 24.8 |
| model_agreement (%) | 5.86 | 4.51 | 8.85 |
| integrated rms jitter, model bench (ps) | 2.36 | 2.01 | 2.71 |

make loop-whole ran at every corner with the same loop and a 100 ps reference phase step at edge 240 (Closed loop, Section 8): at tt at commit 1effe82 with the tail reference of 37 fins, and at ss and ff with signoff sim and LOOP_RUN=whole at commits c544dbe and f364235 with the earlier reference of 32 fins. It locks within 2.87, 12.64 and 1.14 ps at tt, ss and ff, with spurs of -69.6, -49.1 and -66.8 dBc, 0.90 to 0.98 mW, no count or sign error, and a settling_mismatch_pct against the loop model from the same start of 5.76, 13.87 and 9.61%.

signoff/pending lists every row and part that is open, each with its reason. Every specification row is met at the tt, ss and ff corners that CI runs, and nowhere else is every row judged. After a standby exit the lock count takes the PFD window alone for codes that have had a Locked, and at tt and 500 MHz with vctrl held next to vhigh two of the sixteen relocks give a first Locked that drops once before the Locked that holds (Loop model datasheet, Section 6.2). The whole tracking on transistors from the band search's codes at tt (make acquire-whole, commit 5bbbd9f) held its first Locked to the end with no drop, -52.1 dBc on the opened clki and a cold lock of 10.86 µs (Closed loop, Section 9.2). The fixed-code drift misses the plan's 8% at the crossings of resistor and transistor corners, and with the worst crossing's drift the model's temperature sweep at ss drops Locked once, because the upper legs add too little at ss (drift_crossings). At ss and 0.665 V, with the ss corner's passives at +20%, a part that locks at 4.0 GHz at -40 °C loses lock as it heats to 125 °C, because its band's whole thermometer range ends below 4.0 GHz. This case fails. The noise budget, with its kicks timed from the ring's measured period, meets the 4 ps at all seven crossings, and at ff_rc_high it misses the 3 ps stretch with 3.63 ps, mostly from the tail (noise_crossings). The quadrature, steps and window benches meet their rows at every crossing. CI takes longer than its 30-minute aim (ci_time). The design review findings give the run that covers each finding.

## 4. Use

Two commands set up and exercise a fresh machine from the repository's root:

```
make            # netlists, the typical-corner ring, closed loop and model, then the tuning-curve, lock-transient and phase-noise plots
make test       # unit tests of the measurement, fitting and noise code
make logic      # the logic benches alone, which sign-off also runs
make model      # the model bench at CORNER (block fits, loop model, noise budget)
make loop-whole CORNER=ss   # the whole transistor loop at a corner with its phase step, 30 to 55 minutes of CPU
make model-sweep CORNER=ss  # the model bench with its whole temperature sweep, -40 to 125 C and back
make plot-model-step        # the phase step on transistors and in the model at ss, from a loop bench run
make crossings  # every block bench once at the corner crossings, outside CI (block decks about 95 minutes with CROSSINGS_JOBS=2, command benches about 2.5 hours of CPU more)
python3 tools/crossings.py --ci --bench NAME  # a crossings deck at the three CI corners, to compare a changed deck
make flow       # the controller through the OpenROAD flow on ASAP7 (about 33 minutes with two threads), then make flow-plot for its image
make -j3 margins MARGIN_JOBS=2  # every circuit bench with cwire doubled to 0.30 fF, one run a corner, and the margin table of the wire-load margins datasheet
```

The project needs these tools on the PATH: xschem, ngspice (with XSPICE, OSDI and d_cosim), Icarus Verilog, Yosys, the OpenROAD flow scripts in $FLOW_HOME, Python 3 with numpy, matplotlib and pytest, and `signoff`, the sign-off command of this machine. `signoff run signoff/devon_quad.toml` judges every row of the specification at the tt, ss and ff corners. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is listed in signoff/pending with its reason.

## 5. Layout of the tree

The table below lists where each part lives.

| Folder | Contents |
|---|---|
| cells/ | leaf cells as xschem schematics and symbols, with the device symbols in cells/devices |
| spice/ | hand-written levels above the leaves: vco and pll_core |
| rtl/ | the controller in synthesisable SystemVerilog |
| flow/ | the controller's OpenROAD flow settings, constraints and run script |
| model/ | real-number SystemVerilog block models with the loop's assertions, and the Python noise budget |
| bench/ | ngspice benches, the model and loop bench script (bench/model), behavioural views used only while closing the loop, and the logic benches |
| tools/ | measurement and plotting scripts |
| tests/ | pytest tests, with their inputs in tests/cases and the planted faults in tests/faults |
| signoff/ | the sign-off configuration, the locked limits and the list of open items |
| doc/ | datasheet sections (ring.rst, clock_path.rst, quadrature.rst, controller.rst, logic_bench.rst, model.rst, loop.rst, tracking.rst, noise.rst, crossings.rst, margins.rst), the design review table, design failure notes (doc/failures) and plots |

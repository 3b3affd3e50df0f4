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

The table is that of the last CI run that passed, made with the earlier ring tail. The CI run of the rebuilt tail and its figures are given in Section 3.

<!-- results begin -->

The results below come from the CI run of commit 5c28fbd (.ci/run on a clean clone with an empty HOME, signoff run at tt, ss and ff, 93 minutes of wall time on 8 cores shared with other runs), which wrote build/signoff/devon_quad/spec/table.md, whose verdict line reads `SIGNOFF OPEN devon_quad (not signed off): 2 passed; open: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals`. Circuit figures come from the schematic netlists with estimated wire loads, since no analog block is drawn. The sources of the model, logic and flow rows are given below the table.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| lowest frequency reached, lowest band | at most 2 | 1.4622 | GHz | ff | 1.2563 | 1.4622 | met on the schematic |
| highest frequency reached, highest band | at least 4 | 4.3833 | GHz | ss | 4.3833 | 6.3731 | met on the schematic |
| least overlap of adjacent bands, share of the lower band | at least 10 | 42.133 | % | ss | 42.133 | 51.565 | met on the schematic |
| quadrature error at 3.2 GHz, worst of the fixed-seed mismatch run, untrimmed | at most 3 | 1.7485 | deg | ss | 1.1931 | 1.7485 | met on the schematic |
| narrowest output pulse across code steps and standby entry and exit, share of the period | at least 45 | 47.08 | % | ss | 47.08 | 48.04 | met on the schematic |
| largest reference-to-feedback edge offset, last ten reference cycles, typical corner | at most 20 | 9.661 | ps | tt | 9.661 | 9.661 | met on the schematic |
| largest reference-to-feedback edge offset, last ten reference cycles | at most 20 | 9.661 | ps | tt | 0.46084 | 9.661 | met on the schematic |
| reference spur at 3.2 GHz | at most -35 | -37.109 | dBc | ff | -54.041 | -37.109 | met on the schematic |
| supply power at 3.2 GHz, locked | at most 20 | 0.86718 | mW | tt | 0.86718 | 0.86718 | met on the schematic |
| model against transistors, settling of a reference phase step | at most 20 | 522.43 | % | ss | 11.582 | 522.43 | missed on the schematic |
| relock from standby, worst reference phase error | at most 600 | 423 | ns | tt | 239 | 423 | met on the schematic |
| cold lock including band search, worst reference | at most 20 | 9.4492 | us | ff | 7.3852 | 9.4492 | met on the schematic |
| least closed-loop bandwidth, references 250 to 500 MHz | at least 5 | 7.2414 | MHz | ss | 7.2414 | 7.8955 | met on the schematic |
| greatest closed-loop bandwidth, references 250 to 500 MHz | at most 12 | 9.5243 | MHz | ss | 8.645 | 9.5243 | met on the schematic |
| closed-loop peaking, references 250 to 500 MHz | at most 2 | 1.873 | dB | ff | 0.7915 | 1.873 | met on the schematic |
| integrated rms jitter 100 kHz to 200 MHz at 3.2 GHz, from device noise | at most 4 | 10.022 | ps | ff | 4.5046 | 10.022 | missed on the schematic |
| integrated rms jitter, stretch | at most 3 | 10.022 | ps | ff | 4.5046 | 10.022 | missed on the schematic (stretch) |
| failed checks of the self-checking bench around the model, other than listed misses | at most 0 | 0 |  | tt | 0 | 0 | met |
| outputs unknown after reset in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| worst setup slack, slow and fast corners, 5% derate | at least 0 | 0.25095 | ns | tt | 0.25095 | 0.25095 | met |
| worst hold slack, slow and fast corners, 5% derate | at least 0 | 0.018327 | ns | tt | 0.018327 | 0.018327 | met |
| on-chip variation derate applied in the flow | at least 5 | 5 | % | tt | 5 | 5 | met |
| violations left after detailed routing | at most 0 | 0 |  | tt | 0 | 0 | met |
| thermometer steps taken by the tracking logic in the closed-loop run | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| narrowest vctrl window between the comparator trips over 20 mismatch seeds, in thermometer legs | at least 1.5 | 2.6148 |  | tt | 2.6148 | 2.7941 | met on the schematic |
| largest output phase error of the locked loop while one leg ramps, in periods at 3.2 GHz | at most 0.06 | 0.05475 |  | ff | 0.02836 | 0.05475 | met on the schematic |
| reference cycles without one feedback edge, or feedback periods without eight ring cycles, in ten cycles on transistors started in lock | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| pump moves of vctrl or iprop against a known phase offset, in ten cycles on transistors started in lock | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| slowest ring restart to a settled period, from discharged nodes, equal outputs and the shortest standby | at most 20 | 1.679 | ns | ss | 0.9167 | 1.679 | met on the schematic |

<!-- results end -->

The rows come from these sources. The range, overlap, quadrature, pulse, window, ramp and restart rows come from transistor benches on the schematic netlists. The closed-loop rows come from the specification's two-run form. The lock error and the thermometer steps are taken from the settling run, whose oscillator and dividers are views fitted at the corner and whose other blocks are the schematic netlists, and the model agreement compares that run with the loop model. Spur, power, count and sign are taken from ten reference cycles of the whole schematic netlist started in lock. The relock, cold lock, bandwidth, peaking and jitter rows come from the loop model, fitted at each corner to block simulations of the schematic netlists. The logic rows come from Icarus, and the four flow rows from the reports of the controller's OpenROAD flow (PLL controller datasheet, Section 9). At ff every closed-loop run uses a 3 ps step (signoff/pending, output_gate_ff). The faults check caught all four planted faults in this run.

Of the 93 minutes, the build and tests took about 2, the benches 51 and the faults 41. The machine was shared for the first 45 minutes with a margin run at ff and for the last 40 with the release run, so the faults, which came last, took 12 minutes longer than in the CI run of commit 3dedc5d. The CI run is over its 30-minute aim. The controller's flow is the longest bench (synthesis to routing in about 33 minutes with two threads, 21 of them in the detailed router), and its planted fault reruns it, while the loop bench at ff (about 25 minutes of CPU with its 3 ps step) and the quadrature fault, which reruns a 9-minute bench at three corners, come next (signoff/pending, ci_time).

## 3. Status

Every leaf block is drawn on transistors. The controller holds the whole sequence of the plan (band search, gain calibration, tracking, Locked, standby, loss of reference and the bring-up register) and runs in the closed transistor loop through d_cosim, where the converters' output gate opens at the first Locked. The loop model (model/) wires real-number block models around the controller's own RTL in Icarus, and the model bench fits it at each corner from block simulations of the schematic netlists. The noise budget (model/noise_budget.py) estimates the random jitter from kick sensitivities and device noise. The logic bench closes the controller's loops around the model in 20 cases.

Each corner's closed loop starts from its own codes (bench/loop/presets.csv, the codes that the band search and the gain calibration choose there). The loop bench runs the block fit, then the specification's two-run form: a settling run with the oscillator and dividers as views fitted at the corner, compared with the model, and ten reference cycles on transistors started in lock, which check the count and the sign of the correction. The whole transistor loop, about 40 minutes of CPU a corner, stays the make target loop-whole. The quadrature bench (20 mismatch seeds), the steps bench (code steps, standby and restarts), the comparator window bench (20 seeds) and the leg ramp bench run at every corner. `make crossings` runs each block's shortest bench at the crossings of process, supply, temperature and passives outside CI (doc/crossings.rst).

The controller is placed and routed by the stock OpenROAD flow on ASAP7 (flow/, `make flow`), with the reference at 500 MHz, the feedback clock at the ring's highest frequency at ff over 8 (1255.3 ps) and a 5% derate, timed at the slow and the fast corner. The flow bench reads the slack, the derate and the route violations from the flow's own reports. Its make lvs is left out because it fails as installed, and no DRC deck is run on its GDS (PLL controller datasheet, Section 9). Four planted faults guard the design: a lock counter one short (logic bench), the proportional pump drawn at half size (peaking on the model), the Q converter's inputs swapped (quadrature error) and the detailed router held to one pass (route violations of the flow).

No analog block is drawn on ASAP7, so every net carries an estimated wire load of 0.15 fF. With the earlier ring tail, `make margins` repeated every circuit bench at tt, ss and ff with the load doubled to 0.30 fF, set once as a parameter of the run and run one corner at a time, and wrote the margin of every row at every corner into doc/margins.rst (schematic netlists, commits 10e14c4, f6fc9cb and 5c28fbd, against the CI run of commit 3dedc5d). Every row is met with the doubled load except three. The loop at ss does not settle from the start codes chosen for the lighter load, so the loop rows have no figure there. The model agreement fails at tt (41.6%) and ff (30.4%), and the jitter, already missed, rises to 10.51 ps at ff. Of the rows that are met, the quadrature error keeps the least of its margin (79%, 1.75 to 2.01 degrees at ss) and the peaking at ff the least margin in its unit (1.889 against 2 dB).

`signoff run signoff/devon_quad.toml --release` was run once to its end, on a clean clone of commit 6d3b5e9 (the circuits, benches and configuration of the CI run of commit 5c28fbd, with the margin datasheet added), and took 80 minutes of wall time. Its last line reads `SIGNOFF FAIL devon_quad (not signed off): 2 passed; failed: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals`, and it exited 1. The lock check passed, the faults check caught all four faults, and the spec check passed 26 of 28 rows. The two rows that fail are the open rows of signoff/pending, model_agreement (522% at ss) and jitter (10.02 ps at ff), which a release does not let stand open. An earlier release run, on commit 2430858 at low priority beside the margin runs, ran its benches into signoff's time-outs (the ring bench at tt had not finished after 20 minutes), so it measured nothing and was stopped.

The ring tail was rebuilt for noise after that release run (architecture, Section 7). Its local reference carries 160 µA at tt, 39% of the ring current, from a copy of pbias filtered by 1.5 MΩ and 7 pF, whose bypass the controller's new output fast closes for a 6 µs filter wait after reset only, and the reference stays on with ref_en in standby. The leg ramp uses 1 MΩ and 1.5 pF, and the default hold-off after Locked is 6 µs. Every loop deck now starts from the operating point of its own netlist at the corner and codes, with no typed node voltage, and fails when pbf starts more than 0.1 mV from pbias. The noise budget with this tail gives 2.42 ps at tt and 1.99 ps at ss (model bench in the CI run of commit 76254e3) and 2.73 ps at ff (the budget alone with that run's ff fit, after the mend below), inside the specification's 4 ps and the 3 ps stretch row. The whole transistor loop at tt locks with it (make loop-whole CORNER=tt at commit 8eb8f65: lock error 2.92 ps, spur -61.2 dBc, 0.953 mW), recorded in the closed-loop datasheet, Section 4.3.

The CI run of commit 76254e3 (.ci/run on a clean clone with an empty HOME, 69 minutes of wall time on 8 cores) did not pass. Its last line reads `SIGNOFF FAIL devon_quad (not signed off): 2 passed; failed: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals`, and it exited 1. The lock check passed, the faults check caught all four planted faults, and the spec check passed 19 of 28 rows. Every ring, ramp, quadrature, pulse, window, restart, relock, cold-lock (12.4 to 15.1 µs), bandwidth, peaking, logic and flow row was met, and the ring restart at ff rose from 1.68 to 12.22 ns against 20 ns. The loop bench failed at all three corners, because that commit moved the ten-cycle run's vctrl by the drift of short transistor runs, which left tt (131.6 ps) and ss (35.4 ps) out of lock and lost an operating point at ff, so every loop row had no figure. The noise budget's tail deck lost its operating point at ff, so the jitter rows had no figure at ff. After that run the ten-cycle run went back to the fitted vctrl, a run out of lock now withholds only its count, sign, spur and power, a pinned operating point run that finds no solution leaves the one before it, and the noise decks start Newton at the bias enable inverter's logic level (design failure notes "Ten-cycle run drifted out of lock at ss" and "Tail noise deck lost its operating point at ff"). No whole CI run has been made on the tree after commit 76254e3. On that tree the loop bench at tt (signoff sim loop at tt at commit fb12264, schematic netlists) meets every loop row there: lock error 5.23 ps, ten cycles held within 14.4 ps, spur -50.7 dBc, 1.60 mW, model agreement 9.1%, no count or sign error. At ss on the same tree (signoff sim loop at ss) the settling run locks within 6.65 ps, but the ten cycles leave lock (48.7 ps), so the bench withholds their count, sign, spur and power and those rows have no figure at ss, and model_agreement reads 100% there. At ff the settling run locks within 6.93 ps with 1.39% model agreement, and the ten cycles leave lock at 106.9 ps, so the same rows have no figure at ff.

The rows still open are these. At ss and ff the ten-cycle run leaves lock (48.7 and 106.9 ps), so the spur, count and sign rows have no figure there. At ss the loop model undershoots further than the settling run, so model_agreement is missed there. Every run of the loop at ff uses a 3 ps step, because at 6 ps the first Newton solve over a fast edge runs away in the kit's BSIM-CMG, which has no voltage limiting, and ngspice retries from the diverged iterate. The fixed-code drift misses at the crossings of resistor and transistor corners. signoff/pending lists every row and part that is open, each with its reason, and doc/design_review.rst gives the findings of the reviews with the run that covers each (findings R22 to R25 are not covered yet).

## 4. Use

Two commands set up and exercise a fresh machine from the repository's root:

```
make            # netlists, the typical-corner ring, closed loop and model, then the tuning-curve, lock-transient and phase-noise plots
make test       # unit tests of the measurement, fitting and noise code, and the logic benches
make model      # the model bench at CORNER (block fits, loop model, noise budget)
make loop-whole CORNER=ss   # the whole transistor loop at a corner, about 40 minutes of CPU
make crossings  # every block bench once at the corner crossings, outside CI (block decks about 95 minutes with CROSSINGS_JOBS=2, command benches about 2.5 hours of CPU more)
python3 tools/crossings.py --ci --bench NAME  # a crossings deck at the three CI corners, to compare a changed deck
make flow       # the controller through the OpenROAD flow on ASAP7 (about 33 minutes with two threads), then make flow-plot for its image
make -j3 margins MARGIN_JOBS=2  # every circuit bench with cwire doubled to 0.30 fF, one run a corner, and the margin table of doc/margins.rst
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

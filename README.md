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

The table below is that of the CI run of commit 5c28fbd, made on the ring tail before its rebuild for noise. The status of the present design is given in Section 3.

<!-- results begin -->

The results below come from the CI run of commit 5c28fbd (.ci/run on a clean clone with an empty HOME, signoff run at tt, ss and ff, 93 minutes of wall time on 8 cores shared with other runs), which wrote its spec table, whose verdict line reads `SIGNOFF OPEN devon_quad (not signed off): 2 passed; open: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals`. Circuit figures come from the schematic netlists with estimated wire loads, since no analog block is drawn. The sources of the model, logic and flow rows are given below the table.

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

Of the 93 minutes, the build and tests took about 2, the benches 51 and the faults 41. The machine was shared for the first 45 minutes with a margin run at ff and for the last 40 with a release run. The CI run is over its 30-minute aim. The controller's flow is the longest bench (synthesis to routing in about 33 minutes with two threads, 21 of them in the detailed router), and its planted fault reruns it, while the loop bench at ff (about 25 minutes of CPU with its 3 ps step) and the quadrature fault, which reruns a 9-minute bench at three corners, come next (signoff/pending, ci_time).

## 3. Status

Every leaf block is drawn on transistors. The controller holds the whole sequence of the plan (band search, gain calibration, tracking, Locked, standby, loss of reference and the bring-up register) and runs in the closed transistor loop through d_cosim, where the converters' output gate opens at Locked. The ring tail's local reference carries 160 µA at tt, 39% of the ring current, from a copy of pbias filtered by 1.5 MΩ and 7 pF. The controller's output fast closes the filter's bypass for a 6 µs filter wait after reset only, and ref_en keeps the reference on in standby. The leg ramp uses 1 MΩ and 1.5 pF, and the default hold-off after Locked is 6 µs (architecture, Section 7). The loop model (model/) wires real-number block models around the controller's own RTL in Icarus, and the model bench fits it at each corner from block simulations of the schematic netlists. The noise budget (model/noise_budget.py) estimates the random jitter from kick sensitivities and device noise. The logic bench closes the controller's loops around the model in 20 cases.

Each corner's closed loop starts from its own codes (bench/loop/presets.csv), and every loop deck starts from the operating point of its own netlist at the corner and codes. The loop bench runs the block fit and then the specification's two-run form: a settling run with the oscillator and dividers as views fitted at the corner, ten reference cycles on transistors started in Locked, and a reference phase step of at least 100 ps applied to the locked loop on transistors and to the loop model from the same state (Closed loop, Section 7). The whole transistor loop, about 40 minutes of CPU a corner, stays the make target loop-whole. The quadrature bench (20 mismatch seeds), the steps bench (code steps, standby and restarts), the comparator window bench (20 seeds) and the leg ramp bench run at every corner. `make crossings` runs each block's shortest bench at the crossings of process, supply, temperature and passives outside CI (Corner crossings).

The controller is placed and routed by the stock OpenROAD flow on ASAP7 (flow/, `make flow`), with the reference at 500 MHz, the feedback clock at the ring's highest frequency at ff over 8 (1255.3 ps) and a 5% derate, timed at the slow and the fast corner. The flow bench reads the slack, the derate and the route violations from the flow's own reports. Its make lvs is left out because it fails as installed, and no DRC deck is run on its GDS (PLL controller datasheet, Section 9). Four planted faults guard the design: a lock counter one short (logic bench), the proportional pump drawn at half size (peaking on the model), the Q converter's inputs swapped (quadrature error) and the detailed router held to one pass (route violations of the flow).

No analog block is drawn on ASAP7, so every net carries an estimated wire load of 0.15 fF. The wire-load margins datasheet gives every circuit row at tt, ss and ff with the load doubled to 0.30 fF (`make margins`). Its runs were made on the ring tail before its rebuild for noise and have not been repeated on the present tail (signoff/pending, margins_doubled_loads).

The last CI run on the present tail, that of commit 76254e3 (.ci/run on a clean clone with an empty HOME), met every ring, ramp, quadrature, pulse, window, restart, relock, cold-lock, bandwidth, peaking, logic and flow row, and its faults check caught all four planted faults. Its loop rows and its jitter at ff had no figure, and the mends made after it are given in the design failure notes "Ten-cycle run drifted out of lock at ss" and "Tail noise deck lost its operating point at ff". No CI run has been made on the tree since, and no release run has been made on the present tail. The figures below come from single runs on that tree, on the schematic netlists.

| Figure | tt | ss | ff | Run |
|---|---|---|---|---|
| lock error of the settling run (ps) | 5.23 | 6.65 | 6.93 | signoff sim signoff/devon_quad.toml loop --corner CORNER at commit fb12264 (tt) and commit 4c821d8 (ss, ff) |
| settling run against the loop model (%) | 9.1 | 100 | 1.39 | the same runs |
| integrated rms jitter (ps) | 2.42 | 1.99 | 2.73 | model bench in the CI run of commit 76254e3, and at ff model/noise_budget.py with that run's fit and the decks of commit 610a1ed |
| whole transistor loop, lock error (ps), spur (dBc) and power (mW) | 2.92, -61.2, 0.953 | | | make loop-whole CORNER=tt at commit 8eb8f65, with the reference filter at 1 MΩ and 16 pF |

**Ten cycles in lock and reference phase step: figures to be filled from the CI run.**

The jitter is inside the specification's 4 ps and the 3 ps stretch row at every corner. signoff/pending lists every row and part that is open, each with its reason. Of the specification's rows, reference_spur, cycle_count and correction_sign have no figure at ss and ff, where the ten-cycle run started at the fitted vctrl left lock (48.7 and 106.9 ps at commit 4c821d8, loop_cycles_spur), and the power at tt was taken with ramp low (loop_cycles_ramp_state). model_agreement is missed at ss. Every loop run at ff takes a 3 ps step (output_gate_ff). The fixed-code drift misses at the crossings of resistor and transistor corners (drift_crossings), the whole form stops at ff and prints no count or sign (loop_whole_corners), and CI takes longer than its 30-minute aim (ci_time). The design review findings give the run that covers each finding, and findings R22 to R25 are not covered yet.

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

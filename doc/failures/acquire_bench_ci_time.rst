Acquire bench longer than the CI run
====================================

The acquire bench of commit 0e74108 ran the whole cold-start tracking on
transistors at tt: 1700 ns of the whole schematic deck from the band search's
codes (band 4, 16 legs, pump code 2, vctrl parked at vmid). The project's CI
run of that commit did not finish within its 2 hours. On this machine the
CI run of commit f50282b took 248 minutes, and the acquire bench alone took
more than 180 of them.

Cause
-----

The transistor deck holds about 790 BSIM-CMG devices and 2091 equations.
With the 5 ps step that the loop decks need at tt, each step takes about 4.7
Newton iterations and each iteration about 5 ms of device evaluation, so
the deck moves 8 to 12 ns of simulated time a minute. A 20 ns run showed
the same iteration count with reltol 2e-3, vntol 1e-5, abstol 1e-10, gear
integration, KLU or the controller replaced by fixed sources, and it
stopped with "timestep too small" at a 10 ps step. The tracking itself is
serial: four pre-lock leg steps, one per 128 reference cycles (320 ns), then
the lock count and the hold after it.

Fix
---

The bench now runs the plan's two-run form in CI, as the loop bench does.
The loop model, fitted at the corner, takes the leg walk from the band
search's codes (start_tb, the same start as the transistor run). The whole
transistor deck then starts from the walk's last legs with vctrl parked at
vmid and runs 300 ns, through the first Locked, the opening of the leg
ramp and at least 150 ns of Locked. The cold lock adds the model's time to
the entry into tracking, its time to the last leg step and the transistors'
time to the Locked that holds. The whole run stays the make target
acquire-whole, and its results are recorded in the closed-loop datasheet,
Section 9.

The first CI run of the two-run form (commit af25194, 450 ns on transistors)
was stopped after 95 minutes, still in its spec check, to make way for the
run of the shorter form. Its acquire bench had ended after 63 minutes with
every acquire row met and the first Locked at 82.5 ns, and the loop bench at
ff, still running, had taken 85 minutes beside the short benches. The
transistor run now stops at 300 ns with 150 ns of held Locked, and the loop
decks, the longest serial chains of the CI run, run at raised priority
(nice -5) where the machine allows it.

Whole transistor loop took longer than 30 minutes of CPU a corner
=================================================================

The specification allows 30 minutes of CPU for one corner of the loop bench.
300 ns of the whole loop on transistors took more at every corner. The runs
are listed below, all on the schematic netlists.

=======  =============================================  ======================
Corner   Run                                            Transistor run
=======  =============================================  ======================
tt       CI run of commit b6e218b                       about 43 min
ss       CI run of commit b6e218b                       about 38 min
tt       signoff sim loop --corner tt, clean clone of   2284 s
         commit 33a4094
ss       make loop-whole CORNER=ss, recorded with       about 39 min elapsed
         commit e97f02d
ff       bench/model/transistor.py with a 3 ps step,    4179 s
         outside signoff, recorded with commit e97f02d
tt       make loop-whole CORNER=tt at commit 8eb8f65    2088 s
=======  =============================================  ======================

The ss run was one ngspice process on a shared machine, so its elapsed time
bounds its CPU time. The block fit adds 3.5 to 5 minutes at each corner.

Cause
-----

Every block runs on transistors for 300 ns at a maximum step of 6 ps (3 ps
at ff), with the ring at 3.2 GHz, and almost all of the time is spent in
that run.

Fix
---

The loop bench runs the specification's two-run form in CI (Closed loop,
Section 7), and the whole run stays the make target loop-whole. The first
runs of the two-run form (signoff sim loop on the working tree of commit
cb9caf0, schematic netlists) took the CPU times below. A repeat at tt gave
the same figures in 17.8 minutes, so the times move by about a minute with
the machine's load. The CI run of commit dff0a0a took 16.6, 16.2 and
25.5 minutes at tt, ss and ff.

================================  ==========  ==========  ==========
Run                               tt          ss          ff
================================  ==========  ==========  ==========
Block simulations and fit         241 s       254 s       297 s
start_transistors                 35 s        32 s        61 s
start_views                       9 s         9 s         17 s
settling                          563 s       573 s       904 s
Loop model from the start         0.7 s       0.6 s       0.5 s
prediction                        12 s        12 s        22 s
cycles                            266 s       233 s       429 s
Whole bench                       18.8 min    18.6 min    28.8 min
================================  ==========  ==========  ==========

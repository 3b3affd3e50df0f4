Kick phases bunched at ff_rc_high
=================================

In the model bench at ff_rc_high (``tools/crossings.py --crossing
ff_rc_high --bench model`` on commit eee71b2, schematic netlists) the
noise budget gave 3.90 ps with a ring term of 1.54 ps, against 0.81 to
1.01 ps at the other crossings, a ring_fom_db of -164.8 dB and a mean p1
sensitivity of +74 s/C, where every other crossing gave -232 to -887 s/C.
The fourteen kicks on p1 fell between 0.40 and 0.83 of the cycle, in two
groups, and left 0.57 of the cycle without a kick. The other crossings and
the CI corners left at most 0.19.

Cause
-----

isf.schedule places the kicks at golden-ratio phases of the period that
the budget assumes, 1/f_out (312.5 ps). The ring in the kick run ran at
3.245 GHz (308.2 ps), 1.4% fast, and the phase error grows with every
cycle between kicks. Scheduling the same kicks with isf.schedule and reading
their phases against a 308.2 ps period reproduces the groups, with a
largest gap of 0.555 cycles, while 3.221 GHz gives 0.122 and 3.181 GHz
0.194. The p1 curve is interpolated across the gap, so the ring term at
ff_rc_high rests on a sensitivity that was not measured over most of the
cycle.

Fix
---

From commit 5ea55c3 the budget runs the kick run's circuit without kicks
to twelve cycles past 5 ns, takes the median period of its differential p1
and n1 rising crossings, and places the kicks from the first of those
crossings at golden-ratio phases of that period. It stops when the kicks on
p1 leave more than 0.25 of the cycle empty.

Both budgets were run on the same inputs at ff_rc_high (the crossing's
header and netlist from ``python3 tools/crossings.py --bench model --jobs 4``
on commit 4e4ed90, with the gains and codes of the run on commit eee71b2,
since the model bench stopped in its detector deck there). The earlier
budget (commit 81943bc) reproduced the fault, with the p1 kicks between
0.39 and 0.83 of the cycle, a largest gap of 0.560, a mean p1 sensitivity
of +85 s/C and a ring term of 1.403 ps (3.752 ps in total). The budget of
commit 5ea55c3 left at most 0.104 of the cycle empty and gave a mean p1
sensitivity of -654 s/C, a ring term of 0.958 ps and 3.639 ps in total
(noise datasheet, Section 6.1). The ring at 3.244 GHz was the same in both.
Through the model bench, once its detector deck was mended (commit
5be3d34), the budget at ff_rc_high gave the same ring term within 0.004 ps
and 3.630 ps in total. The total still misses the 3 ps stretch row at
ff_rc_high, because of the tail (3.38 ps) and the proportional pump
(0.85 ps).

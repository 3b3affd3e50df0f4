Loop model settled without the detector's static phase error
==============================================================

In the CI run of commit efc04c7 (signoff sim signoff/devon_quad.toml loop,
schematic netlists) the phase step of the loop bench gave a
settling_mismatch_pct of 13.5, 24.2 and 9.7% at tt, ss and ff. At ss the
model reached the 20 ps band at 29.9 ns against the transistors' 24.1 ns,
while the decay times agreed within 3% (22.7 against 22.1 ns).

1. Records side by side
-----------------------

The error, vctrl a quarter period before each reference edge and the
proportional charge of each cycle were read from the ten-cycle run (cycles/)
and from the model's step run at the CI run's codes and parameters. Each
record was fitted cycle by cycle with the error step e[n+1] - e[n] = a -
k e[n] - g vctrl[n] and the vctrl step c (e[n] - balance), over cycles 4 to
49 with the step itself left out. The fits are given in the table below (T
for transistors, M for the model).

======  ===================  ===================  ===================  =================
Corner  k, T / M             g (ps/mV), T / M     c (µV/ps), T / M     balance (ps),
                                                                       T / M
======  ===================  ===================  ===================  =================
tt      0.1102 / 0.1011      0.1567 / 0.1568      16.54 / 16.33        -3.00 / 0.02
ss      0.1104 / 0.1078      0.1044 / 0.1052      16.62 / 16.42        -6.51 / -0.01
ff      0.1150 / 0.1020      0.2262 / 0.2231      18.14 / 17.93        -1.63 / 0.01
======  ===================  ===================  ===================  =================

The fine gain and the integral pump agree within 1.2% at every corner. At
this lock point (21 legs, vctrl near 0.29 V at ss) the proportional kick of
the model is 2.4% below the transistors' at ss, so the 17% of the design
failure note on the slow tail of the whole loop at ss no longer holds. The
state that departs first is the balance, the error at which the integral
pump leaves vctrl still. Before the step the transistors' vctrl rose 0.107,
0.093 and 0.064 mV in three cycles with errors of -0.8, -1.5 and -2.5 ps,
and 0.13 mV of each rise came within 120 ps of the reference edge. About
0.3 fC a compare goes onto the 3.0 pF loop capacitor at zero error, which
the loop cancels with its static error of -6.5 ps. After the step the
transistors therefore settle towards -17.4 ps and the model towards
-8.2 ps. The band time depends on that end level and the decay time does
not.

2. Attempts
-----------

Both attempts measure the charge per compare on a block deck with vctrl held
by a source, and put it into cp_int as a charge spread over the overlap of
up and dn (Q_0 in the loop model datasheet, Section 2). The model figures
were taken outside signoff, with the tree's block fit at the corner against
the transistor records of the CI run of commit efc04c7, which do not depend
on the model.

==========================================  ======================  ===================
Attempt                                     Charge at zero skew,    Model against the
                                            ss, code 4, 0.29 V      CI records
==========================================  ======================  ===================
PFD and both pumps, clocks through bench    +0.13 fC (+0.10 fC at   ss 18.2%,
inverters, codes 0 and 7 taken as a line    a 1 ps step)            tt 11.3%, static
in the code, vctrl at 0.40 and 0.55 vdd                             error -1.9 ps at ss
pll_core with the loop deck's reference     +0.29 fC                ss 4.67%, tt 4.68%,
driver, its dividers from divclk and its                            static error -6.0 ps
comparators clocked, codes 0, 7 and the                             at ss and -4.3 ps
preset code (commit 4ded126)                                        at tt
==========================================  ======================  ===================

The first deck gives less than half of the charge that the loop shows, and
the line between codes 0 and 7 gives 0.087 fC at code 4, where that code
alone gives 0.13 fC. The comparators alone (a copy of comparator_load_tb
with vctrl at 0.29 V, outside the tree) add 0.025 fC a cycle. The rest comes
with the dividers' and the reference driver's edges, and the runs did not
separate it further. The second deck is kept. It runs at the loop deck's
maximum step and cshunt, which the transistor records share. At a 1 ps
step the first deck gave a quarter less charge than at 6 ps, so part of Q_0
belongs to the step.

The proportional pump is now taken from the same deck, as its DC current
scaled by the ratio of its pulse current to it. The ratio lies between 0.98
and 1.03, so this does not explain the larger kick of the transistors at tt
and ff (9 and 13%), which stays open.

3. Result
---------

The loop bench with the mended model is given in the table below, each run
signoff sim signoff/devon_quad.toml loop --corner CORNER on the schematic
netlists. CPU is the sum of the bench's cpu.json.

======  =======  ===============  ===============  =====================  ========
Corner  Commit   Band settling,   Decay time,      settling_mismatch_pct  CPU (s)
                 T / M (ns)       T / M (ns)
======  =======  ===============  ===============  =====================  ========
tt      4ded126  25.61 / 25.99    22.52 / 23.57    4.68                   1215
ss      dbff264  24.07 / 25.20    22.09 / 21.94    4.67                   1022
ff      dbff264  no figure
ss      f289cc8  24.07 / 24.95    22.09 / 21.82    3.66                   1055
tt      f289cc8  25.61 / 27.34    22.52 / 24.06    6.84                   1269
ff      f289cc8  24.28 / 24.96    21.96 / 23.65    7.70                   2634
======  =======  ===============  ===============  =====================  ========

The transistor figures are those of the CI run, since the transistor runs
do not depend on the model. At ff the run of commit dbff264 stopped in the
detector deck, whose operating point found no solution ("Timestep too
small" at the initial time point, node xrdrv.mid, after gmin and source
stepping failed). The deck now carries rshunt of 10 Gohm and the loop
deck's cshunt of 1e-17 F, as the ring_current deck does (commit f289cc8).
This moved Q_0 at the preset code from 0.291 to 0.299 fC at ss and from
0.175 to 0.111 fC at tt, where the figure went from 4.68 to 6.84%. The
model's static error is then -2.71, -6.20 and -2.19 ps at tt, ss and ff
against the transistors' balance of -3.16, -6.27 and -2.04 ps
(cycles_balance_ps). The detector adds 113, 85 and 137 s of CPU at tt, ss
and ff to the loop bench, and as much to the model bench.

The model bench at tt (signoff sim signoff/devon_quad.toml model --corner
tt, commit dbff264) gave a kick of 370.0 MHz against 365.3 MHz in the CI
run of commit efc04c7, bandwidths of 8.20 to 8.75 MHz against 8.08 to
8.67 MHz, 1.09 against 1.11 dB of peaking, a relock of 443 against 439 ns
and 2.41 against 2.42 ps of jitter, with every row met. At ss and ff
(commit a4d0812) every row of the model bench was met as well, as given in
the table below against the CI run of commit efc04c7.

=========================  ===================  ===================
Figure                     ss, CI / a4d0812     ff, CI / a4d0812
=========================  ===================  ===================
Kick (MHz)                 303.9 / 308.6        412.4 / 416.0
Bandwidth (MHz)            7.37-9.49 /          7.49-9.40 /
                           7.46-9.60            7.52-9.45
Peaking (dB)               0.757 / 0.729        1.863 / 1.836
Relock (ns)                451 / 463            427 / 427
Jitter (ps)                1.99 / 1.98          2.73 / 2.72
CPU of the bench (s)       176 / 276            203 / 361
=========================  ===================  ===================

Loop model does not settle beside the ss transistor run
=======================================================

The whole loop bench at ss (make loop-whole CORNER=ss, schematic netlists,
recorded with commit e97f02d), started from the slow corner's own codes
(band 7, 18 legs, pump code 3), locked on transistors. The phase error fell from 92.5 ps into the 20 ps band
by 51.5 ns, with a lock error of 10.15 ps over the last ten cycles. The loop
model and the settling run on fitted views, both started from the same state,
did not settle within 300 ns, and the two-run loop bench gave a lock error of
28.8 ps and no settling_mismatch_pct (signoff sim loop at ss on the working
tree of commit cb9caf0). The model's error swung from 92.5 ps to -97 ps by
60 ns and was still -31 ps at 300 ns. A tail deck swept at band 7 gave the
same gains at 19 legs and 0.43 V as band 4 carried over by the band gain
(K_VV 162.4 against 162.2 MHz/V, leg step 19.1 MHz, K_P 391.5 against
391.0 MHz, outside signoff, recorded with commit e97f02d), so the carry-over
between bands is not the cause.

The block fit put the ring too fast. At band 7, 19 legs and vctrl 0.4746 V
it gave 3.2182 GHz, while the ring in the transistor loop ran at about
3.2000 GHz (0.57 % slower). The views and the model therefore needed vctrl
about 113 mV lower, and the integral path takes over 200 ns to move it that
far. A settling run with the view frequency scaled down by 0.57 % followed
the transistor run (band settling 44.7 ns against 51.5 ns). The offset had
four parts.

1. The tail's fine, leg and iprop sweeps held vtop at a fixed voltage at band
   4 (+0.32 %). In the ring vtop rises with the current (about 250 ohm at ss),
   and the tail's output conductance (0.40 mS at band 7) takes back about
   12 % of every increment, so one leg gave 21.1 µA in the ring against
   23.9 µA in the fit.
2. The ring fit ran without the loop deck's cshunt of 1e-17 F (+0.06 %).
3. The ring fit ran at a 2 ps maximum step, the loop at 6 ps (+0.14 %).
4. The ss preset of pbias and pbd in bench/loop.sp was 0.254 V, against
   0.2538 V and 0.2537 V at DC (+0.05 %, on the transistor side).

The tail's fine, leg and iprop sweeps are now taken at the corner's preset
band, with vtop fed by a source at the intercept of the ring's vtop line in
series with its slope, both taken at the current at which the fitted ring
runs at 3.2 GHz (240 ohm and 0.283 V at ss). The ring fit runs with the
loop deck's cshunt and maximum step (6 ps at ss, 3 ps at ff), and with 5 ps
at tt, where 6 ps stops the fit deck with "timestep too small". The ss
presets of pbias and pbd are the DC values.

With these the fit of the two-run loop bench at ss gives 3.2039 GHz at the
same codes (+0.12 %), and the bench gives lock errors of 10.86, 8.21 and
0.46 ps at tt, ss and ff (signoff sim loop on the schematic netlists,
recorded with commit 99c440f). The settling run at ss settles in 33.2 ns. The
model still leaves the 20 ps band, with a trough of -28.9 ps near 100 ns
against the settling run's -19.1 ps, so its band settling time is 206.7 ns
and settling_mismatch_pct is 522 %. Its slow undershoot is 1.3 to 1.5 times
the settling run's at tt and at ss. At tt both records fall far below the
band and return slowly, so the mismatch is 13 %, while at ss the settling
run stays just inside the band. The difference between the model's and the
views' slow undershoot is not explained, and the row stays missed at ss.

A third attempt, outside the tree, also moved the ring fit's constant term
so that the fit meets the measured levels at 3.2 GHz (-0.049% at ss). The
loop bench at ss then gave a lock error of 4.82 ps and a mismatch of 246%
(settling run 37.9 ns, model 131.2 ns, model trough -21.3 ps against the
run's -12.0 ps), so the model's larger undershoot remained and the change
was not kept (signoff sim loop at ss outside the tree, recorded with commit
99c440f).

With every deck started from its operating point (signoff sim loop in a
clone of commit 16dd469 with the bench changes of commits ce1320c, 4abe058
and c13a1c9), the settling run at ss leaves the 20 ps band for the last time
at 148.7 ns and the model at 191.1 ns, with decay times of 15.5 and 16.6 ns,
so settling_mismatch_pct is 28.5%. On the filtered-reference tail the model
from the settling run's start at ss never leaves the 20 ps band while the run
settles in 28.7 ns, so the comparison gives 100%.

Record
------

Every comparison of the loop model with the transistors or the views is
listed below as settling_mismatch_pct, all on the schematic netlists. The
first, at tt only, compared a whole transistor run of the deck (commit
9ecd62f, output gate held closed) with a model fitted by the bench's own
block simulations. It gave 19.8%, just inside the 20% of the
specification, and the model's excursion after the leg step was twice that
of the transistors. The ss comparison has been missed in every run since
the slow corner got its own codes.

======================================================  =======  =======  =======
Run                                                     tt       ss       ff
======================================================  =======  =======  =======
whole run, working copy of commit 9ecd62f, C_I 2 pF     19.8
whole run, signoff sim loop, clean clone of 33a4094     10.8
two-run form, working tree of commit cb9caf0            9.21     none     12.19
two-run form after the fit change (commit 99c440f)      13.25    522.5    11.61
CI run of commit dff0a0a                                14.84    522.4    11.58
start from the operating point, clone of 16dd469        3.65     28.5
filtered-reference tail, signoff sim loop at commit     9.1
fb12264
filtered-reference tail, signoff sim loop at commit              100      1.39
4c821d8
whole run, make loop-whole CORNER=tt at commit 8eb8f65  120.6
======================================================  =======  =======  =======

In the whole run of commit 8eb8f65 the model gave a first error of the other
sign (77.0 against -68.1 ps) and a decay twice as long (123.7 against
56.1 ns).

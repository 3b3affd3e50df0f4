Ten-cycle run drifted out of lock at ss
=======================================

With the tail of the filtered reference, the ten-cycle transistor run of
the loop bench holds lock at tt (cycles_lock_error_ps 12.85, spur
-59.2 dBc, signoff sim loop at tt at commit 5ebcea1) but not at ss, where
its error drifts by -56.6 ps over the run and reaches 51.4 ps against the
20 ps lock figure (signoff sim loop at ss at commit 224a969), so the bench
fails there and its count and spur are not taken.

Attempts
--------

Each attempt measured the slope of the error over the locked cycles of a
short transistor run of the same deck (the prediction run, extended to
five locked cycles) and moved vctrl by it.

==========================================  ============  ==============================================
Attempt                                     Run           Outcome
==========================================  ============  ==============================================
vctrl moved along the fitted fine gain      ss, ccd55a1   vctrl 0.4875 to 0.3875 V, drift -8.1 to
(with a secant as a third run)                            +5.9 ps a cycle, secant 0.4296 V (+3.4 ps),
                                                          46.1 ps over the ten cycles
false position between drifts of opposite   CI, 76254e3   ss: fourth run 0.4468 V (+2.5 ps), 35.4 ps;
sign, up to four runs                                     tt: 0.4536, 0.4915, 0.5335, 0.5004 V gave
                                                          +6.1, +3.2, -11.9, +2.7 ps, 131.6 ps
==========================================  ============  ==============================================

Cause
-----

The slope of the first locked cycles is not the ring's frequency error
alone. At tt it is not monotonic in vctrl, so something besides vctrl sets
it in those cycles. The loop's own response (the pumps acting on iprop and
vctrl from the first locked edge) is the candidate, and the runs did not
separate it. Moving vctrl by the slope made tt worse and left ss out of
lock.

Fix
---

None yet. The bench is back at the fitted vctrl of the settling run's codes
and iprop, which holds tt, and the run at ss stays open in signoff/pending
(loop_cycles_spur).

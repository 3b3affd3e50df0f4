Ten-cycle run drifted out of lock at ss
=======================================

With the tail of the filtered reference, the ten-cycle transistor run of the
loop bench, started at the settling run's codes and iprop with vctrl where
the fitted ring runs at eight times the reference, held lock at tt but not at
ss or ff. The runs are listed below, all signoff sim signoff/devon_quad.toml
loop on the schematic netlists.

========  =======  ====================  ===========================================
Corner    Commit   cycles_lock_error_ps  Remark
========  =======  ====================  ===========================================
tt        5ebcea1  12.85                 spur -59.2 dBc
ss        224a969  51.4                  error drifts by -56.6 ps over the run
tt        fb12264  14.4                  spur -50.7 dBc, 1.60 mW, no count or sign
                                         error
ss        4c821d8  48.7                  settling run locked within 6.65 ps
ff        4c821d8  106.9                 settling run locked within 6.93 ps
========  =======  ====================  ===========================================

Out of lock the bench withholds the count, sign, spur and power of the run,
so those rows have no figure at ss and ff.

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
                                                          +6.1, +3.2, -11.9, +2.7 ps, 131.6 ps;
                                                          ff: a start operating point found no solution
==========================================  ============  ==============================================

In the CI run of commit 76254e3 every loop row therefore had no figure. The
bench went back to the fitted vctrl (commit b0f5c44), a run out of lock now
withholds only its count, sign, spur and power (commit 779122f), and a pinned
start run that finds no solution leaves the last solved one (commit 6c54de1).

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

The ten-cycle run takes vctrl from a secant on the transistor ring with the
loop open, to within 0.02% of eight times the reference, and starts the
controller in Locked with every filter from its DC value in that state
(Closed loop, Section 7.4). No run of that form is recorded here, so the
pending items loop_cycles_spur, devon_quad:spec:reference_spur,
devon_quad:spec:cycle_count and devon_quad:spec:correction_sign stay open.

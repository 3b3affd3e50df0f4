Relock held back next to a threshold
====================================

The model bench's relocks of relock_time start each standby from the lock
point of their cold lock, near the middle of the window. Its relock_near
runs (Loop model, Section 5, item 3) hold vctrl at 0.69 vdd or at 0.26 vdd
when standby begins, with 1.5 µs of standby and the first feedback edge late
by 0 to 15 sixteenths of a reference period. With the controller of commit
237eb60, signoff sim signoff/devon_quad.toml model at tt, ss and ff on the
bench of commit 6fba52a (loop model fitted to the schematic netlists)
gave the relocks below, in ns to a Locked that holds, worst over the
sixteen phases.

=========  ==========  ==========  ==========  ==========
Corner     vhigh 250   vhigh 500   vlow 250    vlow 500
=========  ==========  ==========  ==========  ==========
tt         791         483.5       439         289.5
ss         947         619.5       623         353.5
ff         491         455.5       399         291.5
=========  ==========  ==========  ==========  ==========

Near vhigh a leg stepped in most relocks before Locked: 13 to 22 legs over
the sixteen relocks at tt and 250 MHz, 12 to 25 at ss, and 16 to 29 and 16
to 30 at 500 MHz. At ss 14 of the 16 relocks at 250 MHz missed 600 ns.

Cause
-----

Standby cleared the record of the first Locked, and until it was set again
a cycle of the lock count needed both comparators quiet as well as the PFD
window. After the exit the codes are held and no leg is due from the search,
yet the integral pump pulls the phase in by taking vctrl towards a rail, and
with the lock point next to a threshold vctrl stays beyond it while the loop
settles back. The count waited for vctrl to come back. The comparators were
also ignored after the exit only for the pre-lock hold-off of 128 reference
cycles (512 ns at 250 MHz, 256 ns at 500 MHz). A pull-in longer than that
stepped a leg before Locked, which moved the loop again and started the
wait over.

Fix
---

ctrl_lock keeps codes_locked, set at a Locked and cleared only when the
codes are loaded (search and calibration steps, bring-up, reset). Standby
and loss of reference keep it. While it is set the window alone counts,
and a hold-off that the sequencer starts (standby exit, loss of reference)
is timed as the locked hold-off, so the comparators are ignored while the
phase is pulled in (commit 3c9be8c). A standby before the codes' first
Locked keeps the comparator condition, so the cold start is unchanged.

A first form of the fix changed the lock count alone. signoff sim model at
tt and ff with that form in the working tree met both rows (first Locked at
most 503 and 455.5 ns), but at 500 MHz near vhigh the pull-in of the late
phases still outlasted the 256 ns pre-lock hold-off, and legs stepped
before Locked (16 to 18 legs over the sixteen relocks at tt, 15 to 18 at
ff, relock up to 481 and 455.5 ns). With the locked hold-off after the exit
no leg steps in any relock_near run.

With the fix the same bench gives the relocks below (signoff sim at tt, ss
and ff on commit 3c9be8c).

=========  ==========  ==========  ==========  ==========
Corner     vhigh 250   vhigh 500   vlow 250    vlow 500
=========  ==========  ==========  ==========  ==========
tt         503         311.5       439         289.5
ss         247         145.5       423         135.5
ff         447         335.5       399         291.5
=========  ==========  ==========  ==========  ==========

No leg stepped in any of these relocks. At tt and 500 MHz near vhigh the
first Locked of phases 10 and 11 (141.5 and 143.5 ns) dropped once while
the pull-in still overshot, and the Locked that holds came at 237.5 and
259.5 ns. There the 32 cycles of the count last 64 ns, shorter than the
overshoot.

Covered by
----------

The rows relock_near_vhigh and relock_near_vlow (model bench, every
corner). In the logic bench, the cases standby_near_vhigh_250 to
standby_near_vlow_500 hold vctrl next to each threshold with the plan's
parameters; with the controller of commit 237eb60, standby_near_vhigh_500
stepped a leg in each of the relocks at phases 3 to 7. sequence_tb checks
Locked with a comparator out after a standby from Locked (standby_above),
the comparator condition after a standby before the first Locked
(standby_before_lock), and the locked hold-off after the exit (standby).

Quadrature and window benches off 3.2 GHz at the crossings
==========================================================

tools/crossings.py runs the command benches with the crossing's process as
the corner name, so the quadrature and window benches take that process's
row of bench/loop/presets.csv. On commit 81943bc those codes put the ring
far from 3.2 GHz at every crossing, as listed below (ring at vctrl =
0.475 vdd, from the quadrature bench's start run or its first search
trial).

============  ======  ============  =================  ==============
Crossing      Preset  Ring at vmid  Quadrature seeds   error_deg
              codes   (GHz)         run at (GHz)
============  ======  ============  =================  ==============
ss_cold_low   7, 20   3.730         3.708              1.627
ss_cold_high  7, 20   4.140         4.109              1.417
ff_hot_low    4, 9    2.756         stopped            no figure
ss_rc_low     7, 20   3.506         3.486              1.743
ff_rc_high    4, 9    2.315         stopped            no figure
tt_rc_low     4, 19   3.553         3.528              1.323
tt_rc_high    4, 19   2.842         2.881              1.390
============  ======  ============  =================  ==============

The quadrature bench held the vctrl for 3.2 GHz to the fine window (0.25 to
0.70 of vdd) without a message. At five crossings it therefore ran its
seeds at the edge of the window and printed an error_deg that was not
taken at 3.2 GHz. At ff_hot_low and ff_rc_high the second start level held
two rising edges from 3.70 to 4.60 ns and the bench stopped. The window
bench's ring levels last 2 ns, and at ff_rc_high the first held three
rising edges where five are needed.

Fix
---

Both benches now fail when 3.2 GHz needs a vctrl outside the fine window,
instead of clamping it. Where that happens at the preset codes, or where a
level holds too few edges, they search the band and legs for 3.2 GHz at
vmid (tools/code_search.py) and run again at the codes found. The search
measures the preset codes and eight legs away for the leg step, moves the
band where the legs needed fall within two legs of either end of the
thermometer, and corrects the legs until the ring is within half a leg of
3.2 GHz. The band steps are uneven (218 MHz from band 7 to 6 at
ss_cold_high, then 376 MHz a band below that), so each band move after the
first uses the step between the last two bands measured. The first search
(quadrature bench at ss_cold_high, commit 7539897) moved the band by the
first step alone and stopped with 31 legs of band 3 still 85 MHz short.

At every CI corner the preset codes reach 3.2 GHz inside the window (vctrl
0.56 to 0.62 of vdd for the quadrature bench and 0.50 to 0.63 for the
window bench in the CI run of commit e24442b), so no search runs and the
decks there are as before. The codes found, the ring at those codes and
the runs are in Corner crossings, Section 7.

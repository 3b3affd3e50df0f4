.. ----------------------------------------------------------------------------
.. controller.rst: PLL controller datasheet
.. ----------------------------------------------------------------------------

PLL controller
==============

1. Design
---------

pll_ctrl is synthesisable SystemVerilog clocked by the reference (clk_ref),
with an asynchronous active-low reset (rst_n). Two small blocks run from the
feedback clock (clk_fb, the ring divided by 8): a counter of feedback edges,
which crosses into the reference domain in Gray code, and the loss-of-reference
detector with the pump enable. The blocks are listed below.

=================  ==========================================================
Module             Function
=================  ==========================================================
pll_ctrl           top, PFD and divider release on the falling reference edge
ctrl_sequence      start and filter waits, band search, calibration, track entry
                   and standby
ctrl_count         feedback edge counter with Gray crossing and count window
ctrl_refloss       loss-of-reference flag and pump enable (feedback domain)
ctrl_gain          pump code from the calibration counts
ctrl_track         thermometer tracking with hold-off
ctrl_lock          lock detection from the PFD window and the comparators
ctrl_registers     register block
=================  ==========================================================

Every time that the sequence waits (start, filter, settling, restart, locked
hold-off) is given in ns and turned into reference cycles without a divider.
A timer adds 1000 each cycle and the wait ends when the sum reaches the time
in ns times the reference frequency register in MHz. A count window of N
cycles is a limit of N times 1000. The start and filter waits share one
multiplier, which updates their limits on alternate cycles.

Every enable that reaches an analog block (osc_en, bias_en, ref_en, fast,
park, pfd_rst) comes straight from a flop, and ref_en is the bias_en flop
itself. pfd_rst is released on the falling reference edge, so the first
rising edge that the PFD sees comes half a period after its reset has gone.

2. Sequence
-----------

2.1 Normal operation
~~~~~~~~~~~~~~~~~~~~

After reset the codes are at mid-scale (band 8, 16 legs, pump code 3), the
bias, ring and pumps are off, the outputs are gated and the PFD and divider
are held. At the first reference edge the bias and ring are enabled with
vctrl parked at vmid, ref_en rises with bias_en, and fast rises with them,
which shorts the tail's reference filter through its bypass. Two waits start
at that edge and run side by side. The start wait (start register, 1 µs)
covers the start of the bias and the ring. The filter wait (filter register,
6 µs) covers the settling of the filter from its reset state, and fast falls
at its end. The band search starts one cycle after fast falls, or at the end
of the start wait if that is later. The order after reset is given below,
with start and filter in ns, fref in MHz and each product divided by 1000
and rounded up.

==========================  ==========================================  ==========
Event                       Reference edge after reset                  At 400 MHz
==========================  ==========================================  ==========
bias_en, ref_en, fast rise  1                                           1
start wait over             1 + start × fref                            401
fast falls                  1 + filter × fref                           1601
band search starts          the later of 1 + start × fref and           1602
                            2 + filter × fref
==========================  ==========================================  ==========

A filter wait of 0 never raises fast. fast is raised only at the first edge
after a reset, and never on standby exit or on the return of the reference.

The band search then runs from the top bit. For each bit the trial band has
that bit set, the ring settles for 50 ns, and the feedback edges are counted
over 64 reference cycles. A count above 64 means the ring is faster than
8 × fref and the bit is cleared. The search ends with
f(b) ≤ 8 × fref < f(b+1) to within the count resolution, so a last step
counts bands b and b+1 over 256 cycles each and keeps the one whose count is
nearer to 256 (b on a tie). At band 15 the second count is skipped. The PFD and
divider run during the search and calibration, with the pumps off and vctrl
parked.

Gain calibration counts the feedback edges at 8 and at 24 legs, over 256
cycles each. The difference d is 512 × leg step / fref, so d × fref is
512 times the leg step in MHz. The pump code is the code k whose scale,
0.5 × 4^(k/7), brings scale × leg step nearest to the value that code 2 gives
at the leg step in the leg register (24.6 MHz at reset). The comparison is
made against thresholds at the geometric midpoints of the scale table, one a
cycle, with no divider. The thresholds are listed below as ratios of the
measured leg step to the leg register.

=========  ==================  ==========================================
Boundary   Ratio               Decision
=========  ==================  ==========================================
high       above 1.709         cal_fail, code 0
0 / 1      1.346               code 0 above, code 1 below
1 / 2      1.104
2 / 3      0.906
3 / 4      0.743
4 / 5      0.610
5 / 6      0.500
6 / 7      0.410               code 6 above, code 7 below
low        below 0.316         cal_fail, code 7
=========  ==================  ==========================================

The two end thresholds are where the end codes leave the loop gain more than
15% from its target. A zero or negative difference (no leg step, or no
feedback) falls below the low threshold. In every case the sequence goes on to
tracking with the code it has.

Tracking starts with 16 legs. The PFD and divider are held for one cycle and
released together on the next falling reference edge, park is released, and
both pumps are enabled at the first rising feedback edge after the release.
Each comparator decision then steps the thermometer by one leg and starts a
hold-off. Above (vctrl above vhigh) adds a leg and below removes one. Before
the first Locked the legs switch at once and the hold-off is 128 reference
cycles. From the first Locked on, ramp is high and the hold-off is the hold-off
register. A decision that would step past 0 or 31 legs holds the code and sets
cal_fail. The band never changes while tracking.

Locked is asserted on the 32nd consecutive reference cycle that counts and
dropped after any cycle that does not. Until the codes that the search and
calibration or a bring-up write loaded have had a Locked, a cycle counts
only with inside_window high and both comparators' registered decisions
(above_q and below_q in ctrl_track, one cycle behind the inputs) reporting
vctrl between vlow and vhigh. From that Locked on, inside_window alone
decides, so a comparator that trips while locked steps a leg but leaves
Locked high. The codes keep their Locked through standby and loss of
reference, which hold them, and lose it only when they are loaded again.
Locked also needs pump_en, so it falls with the pumps. The outputs (out_en)
and the leg ramp open at the first Locked after reset or standby exit and
stay open until standby entry or reset.

The comparator condition is needed because the PFD window sees phase, not
vctrl. A loop that has caught phase from the search's codes with vctrl
beyond a threshold still has legs to take, and a Locked at that point would
switch the hold-off to its locked value, so the remaining legs would come one
per locked hold-off and the leg ramp would open with the integral pump near
the rail. The pre-lock steps therefore go on at 128 cycles until vctrl is
inside the window, and only then is the lock count taken. Codes that have
had a Locked have no leg due from the search, so a comparator that trips
after that shows where the lock point lies or how the phase is pulled in,
and it no longer holds the count back. A pre-lock hold-off still running at the
first Locked is finished against the locked hold-off. A part whose target
lies beyond the fine window at 0 or 31 legs therefore gets no Locked at all,
with cal_fail set and the outputs gated, where it would earlier have locked
with vctrl outside the window and opened them.

2.2 Bring-up
~~~~~~~~~~~~

A write to the bring-up register with bit 15 set, made before the start and
filter waits end, loads its band, legs and pump code and goes from start
straight to tracking when both waits are over, skipping the search and
calibration. With bit 14 also set both waits are skipped, and fast falls at
the track entry if it was high. The sequencer sees the write in the cycle in
which it is made, so a write held from reset to the first reference edge
starts tracking at that edge and never raises fast. The closed-loop bench
starts this way (Section 7).

2.3 Standby
~~~~~~~~~~~

The standby input is a level and is synchronised by two flops, after which
out_en falls at the next reference edge (the converters gate their outputs at
a clock edge). The pumps and PFD stop at the falling edge one and a half
cycles later, and the ring at the rising edge after it. Leg decisions stop
at the gate edge. The codes and the charge on C_I are held, park is off, and
the bias and ref_en stay on, so the tail's filter needs no new wait on
exit.

On exit the ring restarts and the sequencer waits 20 ns. If either comparator
then reports vctrl out of the window, vctrl is parked at vmid until both are
quiet, for at most 128 cycles. The PFD and divider are then released together
on a falling reference edge, the pumps follow at the first feedback edge, and
the comparators are ignored for one hold-off. Standby clears the record of
the first Locked, so after exit the hold-off is the pre-lock one, and ramp
and the outputs wait for a new Locked. Codes that had a Locked before the
standby keep it, so that Locked needs the window alone (Section 2.1). The
phase pull-in after exit can take vctrl across a threshold for several
hundred nanoseconds when the lock point lies next to it, and the count does
not wait for vctrl to come back. A Locked inside the hold-off after exit
turns that hold-off into the locked one, so a comparator that the pull-in
still holds out steps no leg, and a leg that is due steps about one locked
hold-off after that Locked, ramped. A standby before the codes' first Locked
leaves the comparator condition in force. At 500 MHz the 32 cycles of the
count last 64 ns, and after a large phase error the phase can stay inside
the window that long while the pull-in still overshoots, so a first Locked
can drop once before the Locked that holds (Loop model datasheet,
Section 6.2). A standby that
interrupts the start, search or calibration is followed by that step again
from its beginning (the search from its top bit, the calibration from 8
legs). A standby inside the filter wait leaves fast high and its timer
running, since the filter keeps settling, and the search after exit waits for
fast to fall as it does after reset.

2.4 Loss of reference
~~~~~~~~~~~~~~~~~~~~~

A toggle flop clocked by the reference is sampled on the falling feedback
edge, which in lock lies half a period away from the reference edge, and
compared on the rising edge with the sample before. Each rising feedback edge
without a change is counted, and the flag (ref_lost) rises at the second in a
row while the pumps run, or the eighth otherwise. Sampling the reference level
itself would not work, because in lock the feedback edges sit on the
reference edges and would read the same level every cycle. In lock the flag
rises two feedback cycles after the missing reference edge, and at most three
at any phase of the feedback. While the pumps are off the search may run the
feedback up to about 3.6 times the reference, which the longer count allows
for. After each release the short count waits for a first change of the
toggle, since the samples restart from zero.

The flag clears both pumps asynchronously, and with them Locked, without a
reference edge. bias_en and ref_en stay high and fast stays low. The pumps then stay off until the sequencer has released the
PFD and divider again. When the reference returns, the flag falls at the next
change of the toggle and reaches the reference domain through two flops. A
search or calibration step is then run again from the beginning of its group,
and tracking restarts with the PFD and divider released on one falling edge
and the comparators ignored for one hold-off. A count window is taken two
cycles after it closes, so a loss inside the window always aborts the step.

3. Ports
--------

The ports are listed below in the order of the module.

=================  =====  =====  ==================================================
Port               Dir    Bits   Function
=================  =====  =====  ==================================================
clk_ref            in     1      reference clock
clk_fb             in     1      feedback clock (divider output fb)
rst_n              in     1      asynchronous reset, active low
standby            in     1      standby request, high for standby
above              in     1      vctrl above vhigh, from a comparator
below              in     1      vctrl below vlow, from a comparator
inside_window      in     1      PFD lock window
reg_write          in     1      register write strobe
reg_address        in     4      register address
reg_write_data     in     16     register write data
reg_read_data      out    16     register read data, one cycle after the address
band               out    4      binary band code
therm              out    31     thermometer, legs on from bit 0
pump               out    3      pump scale code for both pumps
ramp               out    1      legs ramp through the tail's ramp filter when high
locked             out    1      lock indicator
out_en             out    1      output converter enable
pfd_rst            out    1      PFD and divider reset
pump_en            out    1      both pumps enabled
park               out    1      pulls vctrl to vmid
cal_fail           out    1      calibration out of range or thermometer end reached
osc_en             out    1      ring enable
bias_en            out    1      bias enable, held on in standby
fast               out    1      tail's reference filter bypassed, high for the filter wait
ref_en             out    1      tail's local reference and filter enabled, with bias_en
ref_lost           out    1      loss of reference flag (feedback domain)
=================  =====  =====  ==================================================

4. Parameters
-------------

The module parameters set the reset values of the codes and registers, and
each default is given in pll_ctrl alone. The d_cosim wrapper sets the code
parameters to its presets, so the codes hold still from time zero, and the
filter wait to 0.

=============  =======  ====================================================
Parameter      Default  Function
=============  =======  ====================================================
BAND_RESET     8        band output and bring-up band at reset
THERM_RESET    16       legs on and bring-up legs at reset
PUMP_RESET     3        pump code and bring-up pump code at reset
FREF_RESET     400      reference frequency register at reset, MHz
HOLDOFF_RESET  6000     locked hold-off register at reset, ns
START_RESET    1000     start wait register at reset, ns
FILTER_RESET   6000     filter wait register at reset, ns
LEG_RESET      246      leg register at reset, 0.1 MHz, the leg step at tt near 3.2 GHz
=============  =======  ====================================================

5. Registers
------------

Writes take effect at the rising reference edge with reg_write high. Reads
are registered, so reg_read_data shows the addressed register one cycle after
reg_address is set. Unlisted addresses read 0. Registers 0x0 to 0x2 are the
code fields of the bring-up register 0x7. The register map follows.

=======  ========  ======  ======  ========================================================
Address  Name      Bits    Access  Function
=======  ========  ======  ======  ========================================================
0x0      band      3:0     RW      bring-up band
0x1      therm     4:0     RW      bring-up legs, 0 to 31
0x2      pump      2:0     RW      bring-up pump code
0x3      fref      8:0     RW      reference frequency, MHz
0x4      holdoff   15:0    RW      hold-off after the first Locked, ns
0x5      status    0       RO      locked
0x5      status    1       RW1C    cal_fail, cleared by writing 1
0x5      status    2       RO      Locked seen since reset or standby (outputs open)
0x5      status    3       RO      tracking
0x5      status    4       RW1C    loss of reference seen, cleared by writing 1
0x5      status    5       RO      in standby
0x5      status    15:8    RO      thermometer steps since reset, saturating at 255
0x6      codes     4:0     RO      legs on now
0x6      codes     11:8    RO      band now
0x6      codes     14:12   RO      pump code now
0x7      bringup   3:0     RW      band
0x7      bringup   8:4     RW      legs
0x7      bringup   11:9    RW      pump code
0x7      bringup   14      RW      skip the start wait
0x7      bringup   15      RW      enable, taken before the start wait ends
0x8      start     15:0    RW      start wait, ns
0x9      leg       9:0     RW      leg step that pump code 2 suits, 0.1 MHz
0xA      sequence  3:0     RO      state (table below)
0xA      sequence  6:4     RO      measurement step (table below)
0xB      count     11:0    RO      feedback edges in the last window
0xC      count8    11:0    RO      feedback edges at 8 legs, 256 cycles
0xD      count24   11:0    RO      feedback edges at 24 legs, 256 cycles
0xE      filter    15:0    RW      filter wait with fast high, ns, 0 for none
=======  ========  ======  ======  ========================================================

The three waits that a register sets have the reset values and reasons
below.

========  ========  =========================================================
Register  Reset     Reason
========  ========  =========================================================
start     1000 ns   covers the start of the bias (about 150 ns) and of the
                    ring before the first settling wait of the search
filter    6000 ns   covers the settling of the tail's reference filter from
                    its reset state (pbias at vdd) to within 0.1 mV of pbias
                    through the bypass, 2.96 µs at tt, 4.97 µs at ss and
                    4.47 µs at the slow and cold crossing with passives
                    high (ring datasheet, Section 5.1), so 1.03 µs are
                    left at ss. It is held in ns, as the other waits are,
                    so that one value holds at every reference
holdoff   6000 ns   longer than the leg ramp's 10 to 90% time at the slowest
                    corner (about 4.8 µs at ss with 1 MΩ and 1.5 pF), so a
                    second decision never starts a leg while the first still
                    ramps
========  ========  =========================================================

The state and step codes read from register 0xA are given below.

=====  ============  ========================  ====  ==================================
State  Name          Function                  Step  Measurement
=====  ============  ========================  ====  ==================================
0      OFF           reset                     0     band bit 3, 64 cycles
1      START         start wait                1     band bit 2, 64 cycles
2      MEASURE       search or calibration     2     band bit 1, 64 cycles
3      GAIN          pump code decision        3     band bit 0, 64 cycles
4      TRACK_RESET   PFD and divider held      4     band b, 256 cycles
5      TRACK         tracking                  5     band b+1, 256 cycles
6      PARK          vctrl parked after exit   6     8 legs, 256 cycles
7      STANDBY_GATE  outputs gated             7     24 legs, 256 cycles
8      STANDBY       ring and pumps off
9      RESTART       ring restart after exit
=====  ============  ========================  ====  ==================================

6. Timing
---------

Each step of the sequence takes the reference cycles below. The start row is
the filter wait and the cycle after it, since the filter wait is the longer
of the two at reset. A search step is its settling, a 64-cycle window and two
cycles before its result is taken. A 256-cycle step is built the same way.

==============================  =========  =========  =========
Step                            250 MHz    400 MHz    500 MHz
==============================  =========  =========  =========
start and filter waits (6 µs)   1501       2401       3001
settling (50 ns)                13         20         25
search step, each of 4          79         86         91
final step, each of 2           271        278        283
calibration step, each of 2     271        278        283
gain decision                   10         10         10
PFD and divider reset           1          1          1
reset to tracking               2912       3868       4508
restart after standby (20 ns)   5          8          10
hold-off before first Locked    128        128        128
hold-off after it (6 µs)        1500       2400       3000
lock count                      32         32         32
==============================  =========  =========  =========

The cold-lock budget adds the tracking that follows the track entry. The band
search keeps the band whose frequency at 16 legs and vmid is nearest the
target, so tracking can start up to half a band step and one count of the
search away from it, several legs. Each leg still due is taken as a pre-lock
step, one comparator decision followed by a 128-cycle hold-off, and Locked
then needs the PFD window and both comparators quiet for 32 cycles. Since
Locked cannot come while a comparator reports vctrl outside the window, no
leg of the cold start waits for a locked hold-off.

The number of pre-lock steps at each corner is the start error in legs less
half the fine window, rounded up. The start error is half the band step plus
the count resolution at 500 MHz (15.6 MHz), the coarsest reference. The band
and leg steps are those of the ring bench on the schematic netlists at the
band nearest 3.2 GHz (Ring oscillator datasheet, Section 5), and the half
window is taken with two 20 mV comparator offsets off (same datasheet,
Section 4). The figures are listed below.

==================================  =========  =========  =========
Pre-lock steps                      tt         ss         ff
==================================  =========  =========  =========
half band step, MHz                 104.5      129.0      119.5
leg step, MHz                       24.01      16.30      30.88
start error, legs                   5.00       8.87       4.38
half the fine window, legs          1.07       1.12       1.18
pre-lock steps                      4          8          4
==================================  =========  =========  =========

The budget below therefore takes eight pre-lock steps, the most that any
corner needs (ss, where the leg step is smallest against the band step),
and the plan's 0.6 µs for settling after the last step and the lock count.
It assumes that vctrl settles within each 128-cycle hold-off. A decision
taken before it has settled adds a leg that must be taken back, at 128
cycles for each.

==============================  =========  =========  =========
Cold lock                       250 MHz    400 MHz    500 MHz
==============================  =========  =========  =========
reset to tracking, cycles       2912       3868       4508
eight pre-lock steps, cycles    1024       1024       1024
settling and lock, cycles       150        240        300
total, cycles                   4086       5132       5832
total, µs                       16.3       12.8       11.7
==============================  =========  =========  =========

The reset-to-tracking row is measured by sequence_tb (Section 8), which counts
the reference edges from the first edge after reset to the track entry. The
other rows are from the step timing above. Every total is within the
specification's 20 µs for cold lock, which would leave room for 15 pre-lock
steps at 250 MHz, 30 at 400 MHz and 40 at 500 MHz. The cold starts of the
logic bench, around the loop model with the plan's typed parameter sets,
lock 9.42 to 12.59 µs after reset (Logic bench, Section 4).

The loop model's cold lock at each corner is given in the Loop model
datasheet, Section 6.

7. Closed-loop bench
--------------------

bench/loop/ctrl_cosim.sv wraps pll_ctrl for ngspice's d_cosim, with standby
tied low. It holds a bring-up write with the skip bit from reset to the first
reference edge, with the codes of its parameters BAND_PRESET, THERM_PRESET and
PUMP_PRESET. The loop therefore tracks from the first reference edge, and
fast is never raised. The loop bench starts every node from its DC solution,
the tail's filter included, so the wrapper's filter wait (FILTER_NS) is 0,
and bench/loop/build_ctrl_cosim.sh sets it so explicitly. With START_LOCKED
set, as in the ten-cycle run, the wrapper starts the controller in Locked: it
forces lock seen (ramp and out_en high) and park low from time zero and the
pumps' enable from the start, and after the bring-up edge it sets a full lock
count and a hold-off just begun, then releases every forced variable to the
controller. The d_cosim inputs are ref, fb, rst_n, above, below
and inside. The outputs fast and ref_en drive the oscillator's nodes of the
same names, and bias_en and ref_lost are recorded but drive nothing.

make loop-behavioural runs the behavioural deck (bench/loop/behavioural.sp
with the typical corner's views, band 4, 18 legs, pump code 2) with this
controller, and at commit e56f79e, with views that ignore fast and ref_en, it
gave therm_steps = 1, lock_error_ps = 6.66 and spur_dbc = -50.7. In the run
of the same deck recorded with commit 54c3d72 (outside signoff), park fell at
0.23 ns, the PFD and divider were released at 1.48 ns, pump_en rose at
2.58 ns (19 ps after the first feedback edge), ref_lost stayed low, and
Locked rose at 172.7 ns. These figures come from the behavioural views, not
from transistors.

8. Verification
---------------

bench/logic/run_logic.sh builds and runs three testbenches in Icarus and
prints their figures. reset_tb holds both clocks still through reset and
counts every output bit that is unknown in reset and eight cycles after it.
track_tb closes the tracking loop around a behavioural stand-in for vctrl
(20 MHz legs, 130 MHz/V, 1 µs leg ramp after the first Locked) with a
400 MHz reference, after a bring-up write during the start wait, which is
taken a cycle after fast falls. It checks the locked hold-off as 2400 cycles
at 400 MHz and 1500 cycles with 250 MHz in the reference register, and that
Locked holds through the locked leg steps, which the comparators call for
while inside_window stays high.
sequence_tb runs the sequence against a behavioural ring
(1500 MHz + 250 MHz per band + the leg step per leg) and divide-by-8, and
checks the cases listed below. In every case fast may rise only with
bias_en at the first edge after a reset, and ref_en must equal bias_en.

==========================================================  ===============================
Case                                                        Checked
==========================================================  ===============================
cold start at 250, 320, 400, 460 and 500 MHz                nearest band, pump code 2,
                                                            exact cycles to tracking, Locked,
                                                            fast high for exactly the filter
                                                            wait, search a cycle after
targets 1% and 2% below a band boundary                     nearest band
leg steps 14, 40 and 9 MHz at 400 MHz                       pump codes 5, 0 and 7
leg steps 50, 5 and 0 MHz                                   cal_fail with codes 0, 7 and 7
bring-up written during reset                               codes and tracking at the first
                                                            edge, PFD half a cycle later,
                                                            pumps at the first feedback edge
standby from Locked, inside and outside the window          gate order, codes held, park,
                                                            release edge, comparators ignored
                                                            for the locked hold-off after
                                                            exit, relock
reference stopped while Locked                              flag time, pumps and Locked off
                                                            at the flag, restart, relock
reference stopped in search steps 1 and 5 and               step group run again, same
calibration step 7, standby in steps 2 and 6                band and pump code
standby 200 cycles into the filter wait                     fast high in standby, one rise,
                                                            falls on time, search a cycle
                                                            after, band and pump code
above, then below, held for 600 cycles with inside_window   Locked low, pre-lock steps
high after a bring-up (prelock_above, prelock_below)        128 cycles apart and still
                                                            going, Locked 32 cycles after
                                                            the registered decision falls
above, then below, for 200 cycles each once Locked,         Locked held
inside_window high
above held with inside_window high after a standby exit     Locked 33 edges after the track
from Locked (standby_above)                                 entry, no step until the locked
                                                            hold-off ends, Locked held
above held with inside_window high from a bring-up and      as before the first Locked
through a standby before the first Locked
(standby_before_lock)
==========================================================  ===============================

The figures of the RTL in Icarus, from make logic (bench/logic/run_logic.sh)
on commit 3c9be8c, are listed below.

========================================================  ==========  =========
Check                                                     Expected    Result
========================================================  ==========  =========
unknown output bits, in reset and after it                0           0
track_tb failed checks                                    0           0
sequence_tb failed checks                                 0           0
reference edges from reset to tracking, 250 MHz           2912        2912
reference edges from reset to tracking, 400 MHz           3868        3868
reference edges from reset to tracking, 500 MHz           4508        4508
flag after a missing reference edge, feedback periods     at most 3   2.08
pre-lock steps in 600 cycles with a comparator out        at least 3  5, 4, 5
edges from the decision's fall to Locked                  32          32
Locked drops with the window inside once Locked           0           0
edges from the track entry after a standby from Locked    33          33
to Locked, with a comparator out
cycles from that entry to the first step                  2400        2400
========================================================  ==========  =========

The three pre-lock step counts are those of prelock_above,
standby_before_lock and prelock_below, every step 128 cycles after the one
before. A step within the
200-cycle trips after the first Locked was not seen, since the hold-off of
the last pre-lock step was still running at Locked and is then timed against
the locked hold-off.

With the RTL of commit 237eb60, from before codes kept their Locked through
standby, the same testbenches give 10 failed checks: in sequence_tb Locked
waited for the comparator after a standby from Locked and a leg stepped
inside the hold-off after the exit, and in the logic bench a leg stepped in
the relocks of standby_near_vhigh_500 (Logic bench, Section 4). With the RTL
of commit a882eb5, from before the comparator condition, the testbenches of
commit caa2386 gave 15 failed checks: Locked came with a comparator out,
before the second pre-lock step, and six of the nine cold starts of the
logic bench locked with vctrl outside the window. The planted fault
lock_count_short, applied to a copy of commit 3c9be8c, gives 4 (Locked a
cycle early in track_tb and in each of the three cases above).

In the flag case the behavioural feedback runs free at 418.8 MHz against
400 MHz, so its phase to the reference is not that of lock.

bench/loop/cosim_demo.sp runs the controller in d_cosim with a 400 MHz
reference and above held high from 20 ns to 480 ns. Built with band 8,
16 legs and pump code 2, the thermometer steps from 16 to 17 legs at 23.5 ns
and to 18 legs 128 reference cycles later (ngspice outside signoff,
recorded with commit 54c3d72).

9. Physical design
------------------

pll_ctrl is placed and routed on the ASAP7 PDK by the stock
OpenROAD-flow-scripts flow (ORFS), from synthesis of the same rtl/ sources
through the routed GDS. The flow's settings are in flow/config.mk and its
constraints in flow/constraint.sdc, and flow/run.sh runs it in build/flow and
prints the figures of Section 9.3 (make flow, or the flow bench of signoff).
The figures are read from the flow's own reports by tools/flow_report.py.

9.1 Settings
~~~~~~~~~~~~

The settings that bear on the results are listed below.

=========================  ======================================================
Setting                    Value
=========================  ======================================================
clk_ref                    2000 ps (500 MHz), the top of the reference range
clk_fb                     1255.3 ps (796.6 MHz), the ring's fmax_ghz of 6.373
                           at ff (Ring oscillator datasheet, Section 5) over 8
clock uncertainty          20 ps setup, 10 ps hold
on-chip variation          set_timing_derate early 0.95, late 1.05
ports                      20% of the clock period in and out, clk_fb ports
                           (ref_lost, pump_en) against clk_fb, others clk_ref
synthesis corner           slow (WC), without the platform's adder map
timing corners             slow (SS, 100 °C) and fast (FF, 25 °C), NLDM views
repair margins             20 ps setup, 20 ps hold, repair after the clock tree
die                        48 µm × 48 µm, core inset 2.16 µm (1897 µm²)
placement density          0.6
routing layers             M2 to M7, clock from M4
detailed routing           at most 20 passes
=========================  ======================================================

The platform's adder map builds the gain multiplier of ctrl_gain from
ripple full adders, which missed the 2 ns reference period at the slow
corner, so it is left out and Yosys maps the adders itself.

The two clocks are asynchronous. Each crossing is bounded to one feedback
period (set_max_delay with -ignore_clock_latency) and has no hold check,
which keeps the Gray count's bits within one feedback period of each other.
Asynchronous clock groups are not used, since they also remove such a bound.
The crossings are listed below.

==================================  ==================================  ===============================================
From                                To                                  Reason
==================================  ==================================  ===============================================
clk_fb                              feedback_count.gray_meta            Gray count, one bit changes per feedback edge
clk_fb                              reference_loss.lost_meta            loss flag into its two-flop synchroniser
clk_ref                             reference_loss.sample_fall          reference toggle, sampled on the falling
                                                                        feedback edge
rst_n, divider_run, pump_allow      clk_fb registers                    clears released while the divider is held or
                                                                        on the edge that releases it
reference_loss.pump_en              registers.reg_read_data, locked     pump enable read as a level in Locked
==================================  ==================================  ===============================================

9.2 Sign-off steps left out
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The flow's make lvs is left out, because it fails as installed. No DRC of
the GDS by the kit's deck is run by the flow bench. The power is the flow's
own estimate from report_power with OpenSTA's default activity (no
simulation activity is read).

9.3 Results
~~~~~~~~~~~

The results below come from the flow bench (flow/run.sh) in the CI run of
commit 0a6114b, with codes_locked in the lock count and the hold-off. Slack
is the worst over the flow's path groups after parasitic extraction of the
routed layout.

================================  ==========  ==========  ==========
Figure                            slow        fast        worst
================================  ==========  ==========  ==========
setup slack, ns                   0.140       0.417       0.140
hold slack, ns                    0.054       0.019       0.019
================================  ==========  ==========  ==========

The other figures of the same run follow.

================================  ============================================
Figure                            Value
================================  ============================================
derate applied                    5 % (from the flow's final constraints)
violations after routing          0
standard cells                    7713, without fill
cell area                         905.7 µm²
power, fast corner                8.03 mW
runtime                           1591 s of wall time for ORFS, two threads,
                                  beside the other benches of CI
================================  ============================================

The run of commit 21a12d9 (signoff sim), before codes_locked, gave setup
slacks of 0.242 and 0.414 ns, hold slacks of 0.054 and 0.019 ns, 7685
cells, 906.2 µm² and 7.36 mW at the fast corner. The earlier run of commit
3bb2560 (make flow) gave setup slacks of 0.209 and 0.431 ns and the same
hold slacks, derate and route violations, with 7508 cells and 9.46 mW at
the fast corner.

The routed layout (M2 blue, M3 red, M4 green, M5 yellow, M6 cyan, M7
magenta) is shown below, drawn from the final GDS of the run of commit
21a12d9 by tools/plot_layout.py (make flow-plot); it was not drawn again
from the run of commit 0a6114b.

.. image:: plots/pll_ctrl_routed.png
   :width: 320px

9.4 Planted fault
~~~~~~~~~~~~~~~~~

The fault flow_route_one_pass holds the detailed router to its initial route
and one repair pass. Run by signoff sim signoff/devon_quad.toml flow on a copy
of commit a648072 (before the filter wait) with the fault applied, the flow left 169 violations after
routing (end-of-line keep-out, spacing and shorts), and the route violation
row failed. Its slack and derate figures stayed within 2 ps of the clean run.

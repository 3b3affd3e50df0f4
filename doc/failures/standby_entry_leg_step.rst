Leg stepped at standby entry
============================

Standby entry clears the first-Locked flag at the gate edge, and with it the
tracking swapped the locked hold-off for the 128-cycle one of the first lock.
A locked hold-off in progress therefore ended at once, and a comparator
decision that was waiting for it switched a leg (with ramp already low) in
the cycle and a half in which the pumps still run. The codes then changed
after the outputs were gated. It went unseen while the hold-off was 1.4 µs
and the loop was back inside the window by the time of the standby. With a
6 µs hold-off, standby_phases in the logic bench failed at two of its four
phases with vctrl above vhigh, and the model bench's relock run at 250 MHz
flagged a step 4 cycles after the one before. Leg decisions now stop from
standby entry until tracking resumes.

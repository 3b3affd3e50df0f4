Band search kept every trial bit
================================

The first band search built each trial band from the band register as it was
before the previous step's result, so a bit cleared by a high count came back
when the next bit was set. Every search ended at band 15 and the last step
kept band 14, whatever the reference. sequence_tb showed it at every
reference from 250 to 500 MHz. The next trial is now built from the decided
value of the step before.

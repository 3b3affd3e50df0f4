Model phase step taken while a leg was due
==========================================

The model bench placed its 20 ps reference step 6 µs after Locked and read
the settled codes of each cold start 4 µs after Locked. With the locked
hold-off raised from 1.4 to 6 µs the tracking was not finished by then, so
at tt a ramped leg fell inside the recorded 400 cycles and step_mismatch_pct
rose from 2.5 to 58.3, and the bandwidth was taken at codes with vctrl still
above vhigh (6.98 instead of 8.38 MHz at the low end). Both scenarios now
wait until no hold-off runs and both comparators have been quiet for 256
reference cycles, which gives 2.43% and 8.31 MHz with the same fit.

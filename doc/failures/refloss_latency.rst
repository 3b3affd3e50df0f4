Loss of reference flagged late
==============================

The first detector resampled the falling-edge sample of the reference toggle
on the rising feedback edge and compared two resampled values. With the
feedback at a free phase to the reference, the flag came 3.3 feedback periods
after the missing reference edge, over the plan's three. The rising edge now
compares the falling-edge sample, which has had half a feedback period
(at least 0.55 ns) to settle, with the sample before. sequence_tb measures
2.42 periods.

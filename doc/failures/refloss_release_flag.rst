Loss of reference flagged at every release
==========================================

The loss-of-reference detector is cleared while the divider is held, so its
samples restart from zero at each release. The first two feedback edges after
a release then saw no change, the flag rose one feedback cycle after the
pumps came on, the pumps went off and the sequencer restarted tracking, for
ever. sequence_tb showed it after the first cold start. The short count of
two quiet edges now applies only after a first change of the sampled
reference toggle, and the count of eight covers the edges before it.

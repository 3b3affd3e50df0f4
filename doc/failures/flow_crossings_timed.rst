Clock crossings timed as synchronous paths
==========================================

The first constraints of the controller declared clk_ref and clk_fb with no
relation between them. OpenSTA then timed every crossing against the closest
pair of edges that it found in the two periods, and the floorplan stage
reported -1726 ps on the clear of the loss detector's sample register
(divider_run, on the falling reference edge, into a clk_fb register). Timing
repair cannot mend such a path. Asynchronous clock groups would remove it, but
they were found to remove a set_max_delay on the same paths as well, so the
Gray count would lose its bound. Each crossing now has a set_max_delay of one
feedback period with -ignore_clock_latency and no hold check, and a report of
the paths from one clock to the other lists only those bounds.

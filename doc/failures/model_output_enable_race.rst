Output-enable assertion raced Locked in the same time step
==========================================================

The loop model's rule that the outputs stay gated until the first Locked
set a flag on the rising edge of locked and checked it on the rising edge
of out_en. Both come from flops on the same reference edge, so Icarus could
run the check first, and the count of failures changed when an unrelated
monitor was added. The check now waits 1 ps and accepts Locked itself as
well as the flag.

Post script took the divider's reset edge as the first feedback edge
====================================================================

The CI run of commit b6e218b printed a first_error_ps of -212.5 ps at tt and
-210.4 ps at ss for the whole transistor loop. The divider's reset leaves a
rising feedback edge at time zero, before the first reference edge, and
bench/loop/post.py took that edge as the first feedback edge after release.
The post script now takes the first error from the feedback edges after the
first reference edge. Taken again from the waveforms of the same run, the
first errors are 27.6 ps at tt and 109.7 ps at ss.

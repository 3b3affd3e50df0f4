Outputs reopened a cycle after standby entry
============================================

Standby entry cleared the first-Locked flag for one cycle, but the lock
counter stayed at its end value while inside_window was high, so the flag and
out_en rose again at the next edge with the ring about to stop. sequence_tb
showed it as a hold-off twice too long after exit, since the locked hold-off
was in force. The lock count and its flag are now held clear from standby
entry until tracking resumes.

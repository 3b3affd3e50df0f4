Fitted views fire the first feedback edge early
===============================================

In the first runs of the two-run form (signoff sim loop at tt, ss and ff on
the working tree of commit cb9caf0, schematic netlists), the fitted views
and the loop model started the ring earlier than the transistors. Their
first feedback edge came 182 ps ahead of the transistors' at tt, 200 ps at
ss and 77 ps at ff, and the model's own first error at tt was -194.8 ps. The
first phase errors of the runs are given below.

================================  ==========  ==========  ==========
First phase error (ps)            tt          ss          ff
================================  ==========  ==========  ==========
start_transistors                 26.9        92.5        -72.3
start_views                       -155.0      -107.6      -149.0
settling, first edge moved        31.3        92.6        -71.4
================================  ==========  ==========  ==========

Cause
-----

The views and the model take the restart time of the ring_current deck, and
that time does not carry over to the start of the ring in the loop. Why it
differs was not traced.

Fix
---

None in the fit. The two start runs measure the first error on transistors
and on the views, the settling run moves its first reference edge by the
difference, and the model's second run is aligned through the ring model's
release_delay input (Closed loop, Section 7.1). The fit itself stays open in
signoff/pending (loop_view_start).

Crossing bound unset when the tree step read the constraints
============================================================

The helper that writes each crossing's bound first read the feedback period
from a global variable. The flow reads the constraints at the top level in
synthesis and placement, but the clock tree step sources them again inside a
procedure (the POST_CTS_TCL hook), where the period is a local variable, so
the step stopped with "can't read ::fb_period". The helper now takes the
bound as an argument.

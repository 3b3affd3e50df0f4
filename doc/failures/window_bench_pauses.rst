Window bench pauses read as failures
====================================

The window bench steers each comparator's input between stops of one
transient. Three faults were met in the first runs.

The stop for the first decision was set once before the transient and again
in the search. The second one fell in the past and ngspice ignored it, so
the next resume ran to the end of the analysis, every later stop was in the
past too, and every comparator made its six decisions at one level. The
first stop is now set only before the transient.

Every stop prints "doAnalyses: pause requested", and the bench fails on any
line holding doAnalyses. The operating point of the comparator deck needs
gmin stepping, and the first stop then prints the last Newton failure of
that stepping ("Too many iterations without convergence") instead. The bench
now drops one pause line for each stop it set, and that failure text only
where it is the first doAnalyses line after a completed gmin stepping. A
count of pauses that differs from the count of stops fails the run, and
every other failure mark still does.

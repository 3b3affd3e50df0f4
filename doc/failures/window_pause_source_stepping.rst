Window bench pause after source stepping
========================================

At ff_hot_low the comparator deck of the window bench ran through, but the
bench counted 4 of its 5 pauses and failed. Dynamic and true gmin stepping
had failed and source stepping found the operating point. The first stop
then printed the last Newton failure of the stepping ("doAnalyses: Too many
iterations without convergence", then "tran simulation interrupted")
instead of "doAnalyses: pause requested". The bench already took that text
for the first pause where dynamic gmin stepping had completed (design
failure note "Window bench pauses read as failures"), but not after source
stepping.

The text is now taken for the first pause where either dynamic gmin
stepping or source stepping completed. A count of pauses that differs from
the count of stops still fails the run, and so does that text anywhere
else. The rule only reads the log, so no deck changed.

The stop was met in the first pass at ff_hot_low, on the working tree of
commit f3a60e0. At commit 1686c1d the comparator deck there again found
its operating point by source stepping, and the bench ran through (Corner
crossings, Section 7).

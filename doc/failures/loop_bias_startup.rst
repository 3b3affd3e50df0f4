Bias start-up too slow for the closed-loop run
==============================================

The first closed-loop runs released the bias with the oscillator at the first
reference edge. The bias cell takes about 150 ns to start at tt (300 ns at
ss), during which the ring ran on the proportional standing current alone at
about a third of its frequency, so the run spent its first 150 ns pulling in
frequency. The start-up is within the cold-lock budget but not within a short
run, so the loop bench starts with the bias enabled and its nodes preset to
their running voltages at the corner, and the bias start-up is judged by the
bias bench.

The typed node voltages were later replaced by the operating point of each
deck at its corner and codes, solved in the same bench run (Closed loop,
Section 5).

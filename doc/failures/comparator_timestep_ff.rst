Comparator bench stops at ff under mismatch
===========================================

At the fast corner (-40 °C), comparator_tb with the 15 mV threshold offsets
stops with "timestep too small" at vhigh for some seeds. In the final design
seeds 2 and 3 stop at 122.9 ns and 20.4 ns, about 190 ps after a rising
reference edge, while the high comparator's plate is on inp and the gate to
vhigh is off with about 2 mV across it. The stop stays at the same time with
chgtol 1e-16 and abstol 1e-13, gmin 1e-13, method gear, itl4 100, bypass off,
and reltol 1e-4 with vntol 1e-7, and it moves when the two gates on vhigh
are given no offset. The same bench passes at ff without offsets, and at tt
and ss with every seed run. The cause is not found. The bench keeps the
tighter chgtol and abstol, which cleared an earlier stop of the same kind.

At the crossing of ff with rfac and cfac at 1.2 (-40 °C, 0.735 V) the bench
then stopped without any offsets, at 122.98 ns with the trouble node again
vhigh, on the decision edge after the 50 mV step. A 0.01 fF shunt on every
node (cshunt=1e-17) did not move it. Copies of the deck in a scratch folder
with the gate-current model of the card (igcmod) turned off for groups of
devices placed the cause in the bench's own devices. With igcmod=0 for the
whole card, or for the reference drivers and load inverters alone, the deck
ran through, and with it off for the input switches, the flip-flop, the
zeroing stages or the clock chain of both comparators it stopped at the same
time. The load inverters' outputs (lh and ll) had no wire load, so the
charge of two devices was all the capacitance of those nodes. With the
0.15 fF wire load on lh and ll alone, and the card unchanged, the deck ran
through, with offsets within 0.01 mV and decision times within 0.2 ps of
the run without the gate current. The node named in the message, vhigh, is
therefore not the source of the stop. The bench now carries the wire load
on lh, ll, ref1 and clk, the four bench nets that lacked it. The seeds under
mismatch above were not run again.

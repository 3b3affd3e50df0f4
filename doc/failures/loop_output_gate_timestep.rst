Closed loop stopped when the output gate opened
===============================================

The closed loop on transistors stopped with "timestep too small" a few
hundred picoseconds after the controller opened the converters' output gate.
The oscillator alone, at tt with the loop's 6 ps step, showed the same stop
at 4.20 ns when the gate opened at 4 ns, and at 1.09 ns when the gate was open
from the start. Both stops fall on the first rising edge of a dummy
converter's out (out2, then out4). Those two outputs carried only their
0.15 fF wire, against 2 fF on clki and clkq, and the 11-fin output inverter's
own gate-drain overlap is of the same size, so each out edge ended within one
time step. Adding 0.3 fF to out2 and out4 cleared the first stop and 2 fF
cleared both, while 0.3 fF on the flop's slave keeper nodes, es, outb or gx
did not. The output nand and inverter alone, driven over 16 edge timings,
stopped in 14 of them with 0.15 fF on out and in none with 2.15 fF.
d2c_gate_tb over 12 input edge rates (18 to 24.6 ps) at tt stopped in 9 with
out on its wire alone, with either flop, and in none with 2 fF.

Once Newton failed at the 6 ps step, ngspice cut the step down to 7.5e-24 s
without converging again and named an unrelated node (vctrl in the
oscillator deck). The same edges run at a 2 or 3 ps step from the start, so
the stop comes from the one failed iteration at 6 ps, from which the shorter
retries never recover.

The old retiming flop was a second cause, seen at ff. Its master node em was
driven through a pass gate opened by s2a while the keeper, released by s2b,
still held it, because s2a and s2b cross together. At ff and 6 ps, 5 of 12
runs of d2c_gate_tb stopped exactly at an enable change, with em fought at
the clock edge.

The dummy converters' outputs in vco now carry the same 2 fF as clki and
clkq, and the enable is retimed by a static edge-triggered flop of six nand
gates, clocked by the rise of s2b (the fall of s2a). Each node of the new
flop has one static driver, so nothing is fought or left floating. The 6 ps
maximum step is kept, and d2c_gate_tb runs with no shunt capacitance. At ff
every converter edge still ends within one 6 ps step, and d2c_gate_tb stops
there at one of the first out edges after the gate opens, with either flop,
so that bench runs ff at 3 ps. The closed loop at ff is not covered by this
fix.

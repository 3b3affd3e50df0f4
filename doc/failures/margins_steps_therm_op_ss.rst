Steps bench thermometer case fails its operating point at ss
============================================================

With cwire doubled to 0.30 fF (make margins, signoff sim --at cwire=0.3f,
schematic netlists), the thermometer case of the steps bench at ss stopped
before its first time step. It starts from the node voltages that the
standby run leaves, given as .ic lines, and ngspice's operating point failed
through gmin stepping, source stepping and the transient fallback, with
"timestep too small" at node xbias.enb. The standby and restart cases at ss
ran (narrowest pulse 48.19%, restart 1.712 ns), and the bench stopped, so
the min_pulse and ring_restart rows have no figure with doubled loads.

The deck, not the circuit, fails, since the same netlist runs the standby
case. No mend is applied here. A start without the held bias nodes, or a
shorter first step, is to be tried on this deck before the steps figures at
ss can be given with doubled loads.

Restart deck operating point lost at -40 °C
===========================================

The restart deck (bench/ring_start.sp) solves its operating point with en
high, the ring held in its equal-output state by .ic and the standby nodes
held by leakage alone, and it used a 1 TΩ shunt on every node (design
failure note "Simulator shunt loaded the pbias filter"). At -40 °C gmin and
source stepping failed with singular matrices at internal nodes of the
dividers and the converters, and the transient operating point failed at
xbias.enb or vctrl. This happened at the CI corner ff and at the crossings
ss_cold_low, ss_cold_high and ff_rc_high. At ss_cold_low 100 GΩ failed the
same way and 10 GΩ converged, and 10 GΩ converged at the other two crossings
as well, so the deck uses rshunt=1e10 at every corner. The 10 MΩ pbias filter
of that note has since become the ramp filter of ring_tail, which stays
bypassed while ramp is low, as it is throughout this deck, so the shunt
loads no high-resistance node. At tt and ss the deck gives the same
figures with 10 GΩ as with 1 TΩ to four digits (Corner crossings, Section 5).

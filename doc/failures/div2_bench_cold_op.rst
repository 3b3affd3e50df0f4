Divider bench operating point lost at -40 °C
============================================

div2_tb solves a fresh operating point for every clock frequency of its
sweep. At ss and -40 °C the transient operating point failed ("Transient op
failed", trouble at the clock inverter output ck1) for every second
frequency at 0.665 V and for every frequency at 0.735 V, with gmin and
source stepping both failing, while the TSPC and static divider nodes were
held by leakage alone. The bench now sets a 1 GΩ shunt on every node
(rshunt=1e9, as the ring decks do) at every corner. Its time constant on a
divider node is far longer than any clock period of the sweep. With it the
ss_cold_high crossing converges at every frequency and gives 40 GHz for the
TSPC stage and 20 GHz for the static stages. The figures at the CI corners
are unchanged but for 0.0001 points of reset leakage at ff (Corner
crossings, Section 5).

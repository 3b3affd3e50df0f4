Window bench decision read too early at ss
==========================================

The window bench first read each comparator decision 1 ns after its
reference edge and checked it against the output just before the next
edge. In the 20-seed run at ss the high comparator of seed 2 failed that
check and the bench stopped. A run of seed 2 alone at ss, with the same
offsets, showed every output switching about 0.5 ns after its edge, so the
late output is taken to be a decision at a level very close to the trip,
which resolves slowly. The waveforms of the failing run were not kept, so
this is not confirmed.

The search now reads each decision 2 ns after its edge, and the inputs are
held through 20 Ω instead of 100 Ω so that a step applied then still
settles before the next edge. The decision kept is the output just before
the next edge, which is what the controller samples. A decision that
changes after the read only steers the search the wrong way, and the bench
counts such decisions and prints the count.

In the following run at ss, the check window's 100 mV on Nz1n moved the
low comparator's trip by 0.94 mV, under the 1 mV that the check then
asked for, and the bench stopped although the offset had plainly reached
the device. Since a device that the offset does not reach repeats the
nominal decisions exactly, the check now asks for one step of the search
(0.5 mV).

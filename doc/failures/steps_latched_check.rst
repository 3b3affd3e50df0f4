Latched ring reported as running
================================

The first version of the steps bench checked the equal-output start by
counting I tap edges before the standby, and failed at tt with "the tap
moved before the standby". The ring was latched. The converter's input
bias had been solved in the operating point with the ring nodes held by
.ic, so the tap left its trip point once the nodes were released and made
one full edge, which the count took for oscillation. The check now compares
the two outputs of every stage at the osc_en fall, and asks for them to be
within a tenth of the supply. With that check the latched run at tt passes
and the ring settles 1.04 ns after osc_en rises again.

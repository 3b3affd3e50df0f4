Closed loop at ff stops within its first edges
==============================================

The closed loop on transistors at ff (0.735 V, -40 °C, rfac and cfac 0.8)
stopped with "timestep too small" at its 6 ps maximum step, at 1.53 ns in
the CI run of commit b6e218b. From the fast corner's codes the deck stops at
1.539 ns, on the first edges of a converter and its divider, and from the
typical corner's codes at 12.6 ps, while the detector settles from 0 V.
d2c_gate_tb stops the same way at ff. Every stop has one form. Newton fails
once on a step of 3.8 to 6 ps, ngspice cuts the step by eight after each
failure down to 7.5e-24 s without converging again, and the node named in
the message has no part in it.

Cause
-----

At ff an inverter on its wire load alone switches in about 2 ps (10 to
90 %), so a regenerative or lightly loaded edge can start and end inside one
6 ps step. The first Newton solve over such a step starts far from its
solution. The kit's BSIM-CMG Verilog-A has no $limit, so nothing bounds the
update of a device's controlling voltages, and the iterate leaves the supply
range. In d2c_gate_tb, over the step from 4.410 ns where the keeper pair is
half way through its flip, node s2a went to 14.6 V after the third solve and
to -2.3e12 V after the twentieth, and every node was NaN after the
twenty-first. ngspice raises any itl4 below 100 to 100, so the point is
rejected after 101 solves and the step is cut by eight. The OSDI load
evaluates each device at the last iterate (CKTrhsOld), so every retry starts
where the failed solve ended. The built-in device models instead predict
their voltages from the accepted time points at the first iteration of a
retry. Once the iterate is NaN no step, however short, can converge.

In the minimal deck below, the first retry converged in 6 of the 7 cases
where the failed solve ended within 60 V at the probed node, and never when
it ended in NaN or beyond 1e4 V. The stop therefore needs both a first solve
that runs away and a retry that starts from where it ran to. Any change to
the circuit, the source or the simulator settings changes the Newton path,
which is why every earlier change moved the stop and none removed it.

Experiments
-----------

The runs were made outside signoff and recorded with commit 6723ea8, one
thread each, with ngspice 45 and the kit's compiled BSIM-CMG unless a row says otherwise.
d2c_gate_tb used the schematic netlists of d2c and div2_tspc at commit
5ed7fcd with its step set to 6 ps unless a row gives another. The loop deck
is that of the row "none, fast corner's codes" in the earlier table below
(schematic netlists of that run), 3 ns long.
The minimal deck is another netlist, two inverters of two fins each on their
wire loads, driven by a pulse through a resistor. Newton iterates were read
with a Verilog-A probe that carries no current and prints its node voltage
at every load, so it sees the voltages at which each device is evaluated.
The table gives each experiment, the label of its run and its result.

=================================  ==================  ===========================================
Experiment                         Run label           Result
=================================  ==================  ===========================================
d2c_gate_tb, 6 ps                  e1_base             stops at 4.41 ns, 921 accepted and 14
                                                       rejected points, 1414 iterations (14
                                                       solves of 101) on the last point
itl4 10, 30 and 100                e2_itl10 to 100     identical to the row above
itl4 500 and 3000                  e2_itl500, 3000     stops at 4.41 ns, every solve runs to its
                                                       limit (7014 and 42014 iterations)
iterates at the stop               e3_probe            s2a 0.45, 1.03, 1.30 and 14.6 V in the
                                                       first loads, NaN from the 22nd load, and
                                                       every retry starts from NaN
converter alone                    m1/m1a              stops at 209 ps
input stage, keepers, tap          m1/m1b              stops at 191 ps
same without keepers               m1/m1d              stops at 180 ps
same without tap inverter          m1/m1e              runs 15 ns
one inverter, 1 kΩ, 20 ps edge     m1/m1f              runs 15 ns
two inverters, 1 kΩ, 20 ps edge    m1/m1g              stops at 327.5 ps
minimal deck, 50 sources           m1/p_m1g_6p_*       15 of 50 stop, 6 of 21 Newton failures
                                                       recover, 14 of the 15 lost ones end in NaN
same, unchanged local build        m_ref               15 of 50 stop, 11 of 26 failures recover,
                                                       two runs accept points with out2 at -2.1
                                                       to 18.6 V before they stop
same, local build with $limit      m_lim               no stop, 144 of 144 failures recover on
                                                       the first retry
same, level-1 built-in models      b1, 6 ps            no stop, 47 of 47 failures recover
same, level-1, 20 ps step          b1, 20 ps           no stop, 49 of 49 failures recover
minimal deck, 4, 3, 2 and 1 ps     m1/p_m1g_4p_* to    16, 4, 0 and 0 of 50 stop, no Newton
                                   p_m1g_1p_*          failure at 2 and 1 ps
d2c_gate_tb, build with $limit     e4_lim6             runs 15 ns with 17 rejected points
loop deck, kit model               loop                stops at 1.539 ns, 15 rejected points
loop deck, iterates                loop/probe          the failed solve ends in NaN, every retry
                                                       starts from NaN
loop deck, build with $limit       loop/lim            runs 3 ns with 8 rejected points
loop deck, 4 and 3 ps              loop/pr4p, pr3p     runs 3 ns, no Newton failure
d2c_gate_tb, 12 input edges        sw/cw15_*, kit5_*,  6 ps 12 of 12 stop, 5 ps 10 of 12, 4 ps
                                   kit4_*, kit3_*      and 3 ps none, with no rejected point
minimal deck, load on both         m1/c_*              0.1 fF 12 of 50 stop, 0.3, 1 and 2 fF
outputs                                                none
every net 0.3, 0.45, 0.6 fF        sw/cw30_* to        10, 0 and 0 of 12 stop
(d2c_gate_tb, 12 edges)            cw60_*
loop deck, every net 0.3, 0.45 fF  loop/cw0.3f,        stops at 1.587 ns, runs 3 ns with 2
                                   cw0.45f             rejected points
=================================  ==================  ===========================================

The 50 sources of the minimal deck are 100 Ω to 10 kΩ (times rfac) with
edges of 5 to 50.5 ps. At tt and ss d2c_gate_tb ran its 6 ps step with no
rejected point (e4_kit6_tt, e4_kit6_ss). The local builds were compiled with
OpenVAF from the kit's own Verilog-A. The build with $limit applies
ngspice's fetlim to V(gi,si) and V(di,si) and takes vgd as their difference.
It gives figures identical to the kit's model where both converge
(d2c_gate_tb at ff with a 3 ps step in e4_kit3, e4_ref3 and e4_lim3, and at
tt with 6 ps in e4_kit6_tt and e4_lim6_tt), so it changes the Newton path
only. The level-1 models were sized to switch faster than ASAP7 at ff (edges
of 0.85 ps and 3.8 ps against 2.1 ps and 6.1 to 6.8 ps for the kit's
inverters, measured in run b1). With them Newton also fails at 6 and at 20 ps, but
the limited iterates of out2 stay between -0.03 and 0.74 V and the first
retry converges. The 12 input edges of d2c_gate_tb are 18 to 24.6 ps. In the
minimal deck, 0.3 fF on each output slowed its edges from 2.1 to about 4 ps.

Earlier runs
------------

Short runs of the loop bench's deck at ff (3 ns, outside signoff, schematic
netlists, recorded with commit e97f02d) were made with one change each. The table gives
where each stopped.

=============================================  ==========================================
Change                                         Result
=============================================  ==========================================
none, typical corner's codes                   12.6 ps, detector nodes in the start
controller's reset at time zero                12.6 ps
itl4 60, or method gear                        12.6 ps
trtol 1 (xtrtol unset)                         758 ps
cshunt 1e-16 F                                 1.232 ns, a converter flip
bridges' edges 10 ps instead of 30 ps          1.491 ns, detector release
0.5 fF on the converter keepers                20.3 ps
detector reset tied to vdd                     1.479 ns, comparators and a converter flip
same, 1 kΩ between reference driver and ref    1.479 ns
same, dividers held in reset                   1.479 ns
same, comparators' clock tied low              215 ps
same, controller input on ref through RC       1.555 ns, a converter flip
same, oscillator disabled                      ran to 3 ns
none, fast corner's codes                      1.539 ns, first converter and divider edges
rshunt 1 GΩ, fast corner's codes               20.3 ps
same, with 10 ps bridge edges                  776 ps
bypass 0, fast corner's codes                  1.539 ns, unchanged
maximum step 3 ps, typical corner's codes      ran to 3 ns
maximum step 5 ps, fast corner's codes         20.3 ps
maximum step 4 ps, fast corner's codes         ran to 3 ns
=============================================  ==========================================

The RC on the controller's input was 1 kΩ and 20 fF.

Remedy
------

No mend in the circuit or in the bench's source impedance removes the
cause, because the cause is the Newton iteration of the kit's model on this
simulator and not a node of the design. The diverging nodes are inside the
blocks, and 1 kΩ or an RC on ref left the loop's stop in place, so the
bench's source impedance is no lever. A slower circuit only lowers the chance
that a first solve runs away. Doubling every net's load left 10 of 12
converter runs stopping. Tripling it cleared the 12 converter runs and the
loop deck's first 3 ns, but that is 0.3 fF more on every net of the IP, which
slows the ring and every gate, and a 300 ns run has many more edges on which
to fail than these samples. The build with $limit shows that bounded updates
remove the stop, but it is not the kit's compiled model and was used only to
find the cause.

On this simulator and kit the only remedy is a maximum step short enough
that the first Newton solve over every edge converges. At ff 4 ps was enough
for the 12 converter runs and the loop deck's first 3 ns, and 5 ps was not,
so every ff loop run and d2c_gate_tb at ff keep 3 ps, at which neither met a
Newton failure. The bare inverters of the minimal deck (2 ps edges) still
stopped at 3 ps in 4 of 50 runs and met no failure at 2 ps, so 3 ps holds
for the edges of these benches and not for every edge the kit can make. A
whole run of the deck at ff with a 3 ps maximum step
(bench/model/transistor.py outside signoff on a copy of the tree, recorded
with commit e97f02d) ran its 300 ns and locked with a lock error of 0.85 ps,
in 4179 s of CPU. Locked rose at 162.7 ns and opened the output gate, so the
converters' gate ran at ff inside the closed loop at that step, and the loop
model from the same start agreed within 5.6% (band settling 160.7 against
152.1 ns, decay 74.9 against 79.1 ns).

.. ----------------------------------------------------------------------------
.. clock_path.rst: output converters, dividers and PFD
.. ----------------------------------------------------------------------------

Output converters, dividers and PFD
===================================

1. Design
---------

Each ring tap drives a differential-to-CMOS converter (d2c). Both inputs
are coupled through 4 fF into inverters that a 400 kΩ feedback resistor
holds at their own trip points, so the switching threshold follows the
mean of the ring swing and the inverters' own offsets cancel. A second
inverter pair with light cross keepers restores full swing and puts the two
halves in step. The ungated output tap is one inverter after the second
stage. The gated output out is a nand of the second stage and a retimed
enable. The retiming flop is a static edge-triggered flop of six nand gates,
clocked by the rise of s2b, which is the fall of s2a. The retimed enable
therefore only moves while the clock is low, and out never starts or ends
with a short pulse. Every node of the flop has one static driver, so no node
is fought at a clock edge or left floating between edges.

The I converter's tap drives a TSPC divide-by-two (div2_tspc), followed by
two static master-slave dividers (div2_static). rst holds q low in both
without a clock. In div2_tspc reset discharges the precharged node and
cuts its precharge, and in div2_static a nand in the master and a nor in
the slave force the state. After rst falls, q rises on the first rising
clock edge.

The PFD (pfd) is two TSPC flops with the input tied high. The and of their
outputs resets both through a nand fed by an ideal resistor, which sets the
up/dn pulse at zero phase error. up and dnb are taken through a pass gate
and one inverter, upb and dn through two inverters, so the true and
complementary outputs switch together. rst forces the reset. The lock
window is sampled by a static flop a fixed delay after the first of the two
edges. A one-shot set by that edge drives the delay line, so the sample is
taken even when the up/dn pulse is only the reset width. The flop takes the
xnor of up and dn, which is high when the second edge has arrived within
the delay. inside is held until the next pair of edges and is low in reset.

2. Ports
--------

The ports of each cell are listed below in netlist order.

=============  ==============================================  ==========================================
Cell           Ports                                           Notes
=============  ==============================================  ==========================================
d2c            inp inn tap out en vdd vss                      tap is never gated, out is gated low by en
div2_tspc      clk rst q qb vdd vss                            q toggles on rising clk, rst holds q low
div2_static    clk rst q qb vdd vss                            q toggles on rising clk, rst holds q low
pfd            ref fb rst up upb dn dnb inside vdd vss         rising-edge PFD, rst holds up, dn, inside low
=============  ==============================================  ==========================================

3. Performance
--------------

The figures below come from the schematics (build/cells netlists) in the
benches of bench/blocks, at the project's tt, ss and ff corners, run with
the six-nand retiming flop. The ring is a stand-in of starved inverters at
3.2 GHz with a 0.5 V swing. d2c_tb runs at a 1 ps step, d2c_gate_tb at the
closed loop's 6 ps step with no shunt capacitance (3 ps at ff).

=====================================  ==========  ==========  ==========  ==================
Figure                                 tt          ss          ff          Bench
=====================================  ==========  ==========  ==========  ==================
out duty cycle (%)                     49.7        49.7        49.9        d2c_tb
out duty cycle, 0.4 V swing (%)        48.8                                d2c_tb
tap duty cycle (%)                     50.6        50.8        50.4        d2c_tb
narrowest out pulse over gating (%)    49.7        49.7        49.9        d2c_tb
ring edge rate at the input (mV/ps)    9.0         5.7         14.3        d2c_tb
out pulses while the gate toggles      18          18          17          d2c_gate_tb
narrowest out pulse, toggling (%)      49.6        50.0        49.9        d2c_gate_tb
widest out pulse, toggling (%)         50.0        50.5        50.1        d2c_gate_tb
out while gated, highest (mV)          1.0         0.8         1.6         d2c_gate_tb
partial out pulses                     0           0           0           d2c_gate_tb
longest tap period, toggling (%)       100.4       100.2       100.1       d2c_gate_tb
out rising edge, offsets summed (ps)   0.53        0.75        not run     d2c_mismatch_tb
out falling edge, offsets summed (ps)  0.93        1.44        not run     d2c_mismatch_tb
div2_tspc highest toggle (GHz)         40 or more  36          40 or more  div2_tb
div2_static highest toggle (GHz)       20 or more  14          20 or more  div2_tb
PFD reset pulse (ps)                   41.4        59.1        30.3        pfd_tb
PFD gain, -10 to +10 ps                1.08        1.08        1.08        pfd_tb
PFD gain fit deviation (ps)            0.11        0.10        0.12        pfd_tb
lock window, feedback early (ps)       100         150         80          pfd_tb
lock window, feedback late (ps)        100         140         70          pfd_tb
=====================================  ==========  ==========  ==========  ==================

The narrowest pulse in d2c_tb is taken over eight enable changes spread over
one clock period. d2c_gate_tb opens and closes the gate eight times, each
edge an eighth of a period later in the cycle than the one before, and
counts a partial pulse wherever out rises through a tenth of the supply but
not through nine tenths. The gated level is taken from a period and a
quarter after each closing to the next opening. The offset figures sum in
quadrature the edge shift of a 15 mV threshold offset on each transistor in
turn. The top of the divider sweep is 40 GHz, and both dividers also work at
1 GHz at every corner. The PFD gain is the slope of the up minus dn width
against the phase error, and a dead zone would show as a slope near zero.
The lock window is walked in 10 ps steps at 1 GHz, and at 250 MHz inside is
high at 0 and 75 ps and low at 150 ps at every corner. The converter also
holds 50.7% at 7 GHz (ff) and 48.9% at 2 GHz (ss).

4. Power
--------

The converters' share of the oscillator's power was taken at tt from
d2c_power_tb, which runs the oscillator (spice/vco.sp, schematic netlists)
with band 4, thermometer 20 and vctrl at mid-window, at 3.21 GHz, with
clki and clkq loaded as in the loop. Each figure is the mean over eight
periods with the gate closed (from 3 ns) and eight with it open (from 7 ns).
The converters' own share comes from the same deck with the four converters
moved onto a supply of their own, a netlist made for this run only.

=========================================  ===========  ===========
Supply power at 3.21 GHz, tt (mW)          Gate closed  Gate open
=========================================  ===========  ===========
oscillator, converters and first divider   0.636        0.659
four converters alone                      0.033        0.056
=========================================  ===========  ===========

Opening the gate adds 0.023 mW, the two delivered outputs and the two dummy
outputs switching their 2 fF loads.

5. Loads
--------

Each bench loads the block with its next stage as follows.

=============  ======================================================================
Node           Load in the bench
=============  ======================================================================
d2c inputs     starved inverter stand-in with 2.2 fF per node
d2c tap        one running div2_tspc, then one div2_static (d2c_gate_tb: div2_tspc in reset)
d2c out        2 fF plus 0.15 fF wire
d2c en         30 ps edge through 2 kΩ, 0.15 fF wire (d2c_gate_tb)
div2_tspc clk  inverter of two fins, as the converter's tap driver
divider q      the next div2_static, and 0.6 fF after the last one
pfd outputs    gates of a 20-fin and a 25-fin pump switch on each of up, upb, dn, dnb
pfd ref, fb    inverters of two fins
pfd inside     0.5 fF
=============  ======================================================================

6. Limitations
--------------

The converter's input bias settles over about 3 ns from a cold start, so
out should stay gated for at least that long after the ring starts. With
the ring stopped the inputs sit at the inverters' trip points and draw
static current. The converter's summed edge shift is above the quadrature
budget of 0.6° for one converter (0.62° at tt and 0.87° at ss for the
rising edge), and the ff figure was not run because its operating point
does not converge. At ff and the loop's 6 ps step the transient stops at one
of the first out edges after the gate opens, because every converter edge
there ends within one step, so d2c_gate_tb runs ff at 3 ps and the gate at
ff is not shown at the loop's step. The PFD reset pulse sits within 1 ps of both ends of
its 30 to 60 ps budget at ss and ff. The lock window follows gate delay
and spreads from ±75 ps at ff to ±145 ps at ss.

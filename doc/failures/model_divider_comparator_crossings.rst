Divider and comparator decks of the model bench stop at the crossings
=====================================================================

After the ring, standby and pump decks were mended (design failure notes
"Ring current deck of the model bench fails at the crossings" and "Standby
and pump sweeps of the model bench lost at ss and -40 °C"), two more block
decks of the model bench stopped in ``tools/crossings.py --crossing NAME
--bench model`` on the schematic netlists: the divider deck at ss_cold_high
(working tree before commit 81fd034) and the first comparator deck at
ff_rc_high (commit 81fd034).

At ss_cold_high the divider deck's transient operating point failed, with
gmin and source stepping failing too and the trouble at the clock inverter
output ck1. This is the failure of div2_tb at ss and -40 °C (design failure
note "Divider bench operating point lost at -40 °C"), with the TSPC and
static divider nodes held by leakage alone. Where the deck stops, it now
runs again with a 1 GΩ shunt on every node, as div2_tb sets, whose time
constant on a divider node is far longer than the 250 ps clock period. At
ss_cold_high it then gave a delay of 74.5 ps. The shunt is not set in the
first deck, so that the CI corners keep their figures (at tt it moved the
delay by 0.005 ps).

At ff_rc_high the first comparator deck stopped with "timestep too small"
at 5.475 ns, trouble at vhigh. This is the stop of comparator_tb at that
crossing (design failure note "Comparator bench stops at ff under
mismatch"), which the wire load on the bench nets ref1, clk, lh and ll
clears. The model bench's wide comparator deck already carries that load.
It is now also run where the first deck stops, and at ff_rc_high it ran
through. The first deck keeps no load, so that its figures at the CI
corners do not move.

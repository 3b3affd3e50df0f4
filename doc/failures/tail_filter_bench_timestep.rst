Reference filter deck stopped at the bias start
===============================================

The first deck of the tail's reference filter (bench/blocks/tail_filter_tb.sp)
ran 40 µs with a maximum step of 20 ns and then 1 ns, since nothing in it
moves faster than the bias start. Both stopped with "timestep too small" on
the bias cell's enable inverter or on pbias within 1 ns of the enable edge,
with 50 ps and with 2 ns edges alike, and with the ring's enable rising at the
same time the stop moved to pbias. The deck now holds the ring's enable low,
which changes nothing on pbf, raises the three enables 20 ps into the run
from the reset state's operating point, and uses a 0.1 ns maximum step, as
the model bench's bias start does.

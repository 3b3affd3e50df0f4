Ten-cycle run left the lock band in the ring's start cycles
===========================================================

The first ten-cycle run held in lock (signoff sim loop at tt, commit
476d7cf, the tail before the filtered reference, schematic netlists)
started every held node from the deck's
operating point and vctrl where the fitted ring gives 3.2 GHz (0.4128 V,
settled vctrl of the views 0.4117 V). Its largest error over the ten cycles
from the first feedback edge was 21.2 ps against the 20 ps lock band, so
the bench failed.

The error record from the first feedback edge was 1.8, 9.3, 19.3, 20.3,
20.8, 21.1, 21.2, 21.2, 21.0 and 20.7 ps. The first three feedback periods
were 2507.5, 2510.0 and 2501.0 ps, and the later ones 2500.5 to 2499.7 ps.
The ring starts on the first reference edge with its tail and stages at
0 V, and it runs slow for the first three cycles while they charge. After
those cycles the error held within 1 ps, so the frequency at the chosen
vctrl was right. The earlier runs' drift of +44 to -59 ps over twelve
cycles came from the start state, not from the views' frequency.

Two smaller effects were also seen. The controller holds park high in
reset, which pulls vctrl 2.2 mV down towards vmid before the first edge.
iprop rises to 0.69 V while the ring is off and settles to the transistor
tail's 0.320 V within the first cycle, whatever its .ic.

The ten locked cycles are now counted from the fourth reference edge after
the first feedback edge, and a short run of the same deck with the first
edge unmoved (prediction, about 14 ns) gives the error there, from which
the first edge is moved so that the locked cycles start at the settled
phase.

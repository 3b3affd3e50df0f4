Missing dummy divider is not seen by the quadrature bench
=========================================================

The circuit fault for the quadrature row was first drawn as the dummy
divider on the Q tap left out of vco. With it removed, the nominal error at
tt moved from -0.024° to -0.027°, because the tap is driven by its own
inverter from the converter's second stage and the load hardly reaches the
output path. A fault that the bench cannot see is no test of it, so the
planted fault is now the Q converter's inputs taken in the wrong order.

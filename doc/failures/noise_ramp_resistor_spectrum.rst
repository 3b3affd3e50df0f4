Ramp resistor noise missed by a flicker and white split
=======================================================

The tail's noise into vtop was first reduced to a flicker coefficient (from
1 kHz) and a white floor (from 1 GHz). The 10 Mohm ramp resistor of
ring_tail drives the leg sink through 100 fF, so its noise falls off above
160 kHz and is neither flicker nor white. At 1 MHz it is the largest source
at vtop at tt (1.1e-20 A²/Hz of 2.2e-20), and the total there is about five
times what the split gave. The tail, bias and pump sources now use their whole .noise spectrum,
swept at ten points a decade, and only the ring devices, which hold no
resistor, keep the split.

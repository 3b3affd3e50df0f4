Ramp capacitor starved the leg sum
==================================

To cut the noise of the ramp filter, ring_tail's ramp network went from
10 Mohm and 100 fF to 1 Mohm and 1 pF, which keeps the 1 µs time constant and
lowers the resistor's noise on nramp tenfold. With ramp low the 1 pF then
hung on the sum diode alone, so a leg step took 5.5 ns to reach 98% at tt
against 0.83 ns before, and widening the bypass gate to 96 and then 192 fins
changed nothing. After en rose from the disabled state the capacitor charged
over several ns, the ring's frequency drifted through the noise budget's kick
run, and the fit residual rose to 0.7 to 1.2 ps, so that run gave no
estimate. While ramp is low, eight more copies of the sum mirror and its diode
now drive nsum, which brings the 98% settling to 0.98 ns at tt. A first
booster switched the copies' channels and ran their 0.5 mA through a pmos
switch at mid-supply, which dropped about 0.1 V and made a leg 8% to 24%
smaller with ramp low than with ramp high. The copies' gates are switched
instead, so no current flows through a switch and the two legs agree within
1%.

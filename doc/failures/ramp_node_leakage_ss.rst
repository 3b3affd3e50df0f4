Ramp node offset at ss and 125 °C
=================================

In the ramp bench at ss the tail's current with ramp high settled 0.81 µA
above its value once ramp fell (467.46 against 466.65 µA), so the leg sum
through the 1.2 MΩ ramp resistor carried an offset that the 96-fin bypass
removed on closing. At tt the two agree within 0.12 µA, the rest of the
ramp. The offset is leakage into nramp at 125 °C, most likely the drain
junctions of the wide bypass pair, across Rramp. The bench scales each
ramped leg by the step with ramp low, so at ss its leg reaches 1.21 of
itself and the 10 to 90% time reads 2.91 µs against about 4.8 µs from the
filter alone. The phase error at ss (0.022 UI) takes the larger ramped
step and so is not understated. The fix is not made yet: a narrower bypass
would cut the leakage but slow the leg step with ramp low, which the
booster now sets at about 1 ns.

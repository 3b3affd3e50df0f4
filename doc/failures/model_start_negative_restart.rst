Model ring never started in the loop bench's start run
=======================================================

The loop bench's model run (start_tb) holds the bias model ready from time
zero, so the ring model schedules its start when osc_en rises at the first
reference edge, 219 ps in. At tt the block fit gave a negative restart time
(-0.37 ns), which put that start before time zero, and the ring model took
a start time at or below zero to mean that no start was scheduled. The ring
never ran, and the bench failed with no feedback edge after the first
reference edge. A negative restart is a real result, since the transistor
ring's first cycles can run ahead of its settled frequency. The ring model
now keeps a flag of its own for a scheduled start, and a negative restart
time starts the ring at once with its phase moved on by that time.

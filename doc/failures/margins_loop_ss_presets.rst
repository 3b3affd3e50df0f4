Loop at ss does not settle from its presets with doubled wire loads
===================================================================

With cwire doubled to 0.30 fF (make margins, signoff sim --at cwire=0.3f,
schematic netlists), the settling run of the loop bench at ss ended with a
lock error of 109 ps, and the bench stopped because the ten-cycle run would
need a first-edge shift of -112.3 ps, outside its range of -100 to
1100 ps. At 0.15 fF the same run locked to 8.2 ps.

The run starts from the ss presets (band 7, 18 legs, pump code 3), which
the band search chose with 0.15 fF loads. At those codes the ring bench
gives 3.107 GHz with the doubled load against 3.130 GHz, about 24 MHz
slower and more than one leg step (18.3 MHz). After the first decision adds
leg 19, vctrl climbs from 0.48 to 0.59 V, past vhigh (0.466 V), and the
second leg is held off for 128 reference cycles (320 ns), which ends after
the 300 ns run. The presets must be taken again from a band search with the
loads that the layout gives. This has not been done, because the presets
are the CI corners' start codes and stay those of the 0.15 fF design.

The ss run of the margin table at commit f6fc9cb ends the same way. Its
settling run starts 152 ps from lock and is never inside 20 ps for ten
cycles, so the bench stops at the settling measure, before the ten-cycle
run. The loop rows have no figure at ss with the doubled load.

Ten-cycle run showed a proportional correction of the wrong sign
================================================================

The first ten-cycle run at tt (outside signoff, block fit of the same
commit) counted one sign error. Its feedback edges came 48 to 62 ps late in
the first cycles, vctrl rose by 4.6 mV over the run, yet the net charge
taken from iprop came out at -6.0 fC, which would slow the ring. Two things
gave it. iprop starts from the settling run's value on the views (325 mV)
and settles to the transistor tail's 319.5 mV over the first two cycles,
and that drift was counted as pump charge against the median of the run.
The pumps' own nodes also start from 0 V with the deck, and in the first
two cycles after release the proportional pump pushed current into iprop
(+10 and +16 mV) while its up path came up. The sign is now judged from the
first reference edge a period after pump_en rises, each cycle's charge is
taken against the line between the iprop voltage a quarter period before
and after its edge, and the window ends where the phase error changes sign.
The same run then gave +9.2 fC and +3.1 mV over six cycles, and no sign
error.

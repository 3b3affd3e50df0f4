Sink density changed the fixed-code drift
=========================================

The first low-noise ring_tail ran its diode, sinks and legs at l=160n and
2 µA a fin. The fixed-code drift deck then gave 3.20% at 3.2 GHz and 5.15%
at 4.0 GHz, against 3.57% and 4.81% with the earlier tail. The earlier mirror
ratio rose 1.6% from -40 to 125 °C at 1 µA a fin and l=80n, and the bias
cell's temperature correction had been set with that rise included, while the
new ratio rose only 0.5%. A longer Npref or a wider enable switch raised the
cold and the hot slope together, and a change of the tail's level moved the
drift of the two bands in opposite directions. At 1 µA a fin and l=160n the
tail current rises by the same 15.5% from -40 to 25 °C and 8.1% from 25 to
125 °C as before, and the base sink of 149 µA sets the level, which gives
3.45% and 4.82%.

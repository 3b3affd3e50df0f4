Bias temperature correction fails where corners cross
=====================================================

The temperature correction of bias_cgm makes its unit current rise by about
a quarter from -40 to 125 °C, which offsets the fall of the ring frequency
at constant tail current. The rise depends on the ideal resistor R1 against
the weak-inversion devices Nn3 and Nn4. Slow transistors and a low resistor
both lower it, and fast transistors and a high resistor both raise it. The
CI corners pair slow transistors with rfac 1.2 and fast ones with rfac 0.8,
so the two effects cancel there and the bias bench gives 24.5% at ss and
26.9% at ff against 26.5% at tt. At the crossings it gives 1.1% at ss with
rfac 0.8, 13.1 to 14.3% at ss with rfac 1.0 and 43.2% at ff with rfac 1.2,
and the fixed-code drift deck then exceeds the 8% end-to-end spread of the
plan's ±4% (18.3% at 4.0 GHz at ss with rfac 0.8, 10.5% at 3.2 GHz at ff
with rfac 1.2, 12.3% at 4.0 GHz at ss with rfac 1.0, make crossings,
schematic netlists). It is not mended. The correction needs a slope that
holds for every pairing of resistor and transistor corners, for example one
set by ratios of like devices, and the case stays listed until the drift
deck meets 8% at every crossing.

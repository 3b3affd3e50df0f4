Preset codes loaded at the first edge counted as a step
=======================================================

With the bring-up register written through the register port, the d_cosim
wrapper first left the reset codes at mid-scale, so the thermometer moved
from 16 to 18 legs at the first reference edge. The loop bench's post script
counted that load as a thermometer step and gave therm_steps = 2 on the
behavioural deck where the previous controller gave 1. The wrapper now also
sets the reset codes to its presets, so the codes hold still from time zero.
